// Capacitor code calibration

`timescale 1ps / 1ps

module cal_sar (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       pd,
    input  logic       cmp,
    output logic [4:0] code,
    output logic       cal_done,
    output logic       rep_rst,
    output logic       rep_chg,
    output logic       cmp_clk,
    output logic       init
);

    localparam logic [5:0] WAIT_CLOCKS = 6'd40;

    typedef enum logic [1:0] {
        DISCHARGE,
        CHARGE,
        COMPARE,
        DECIDED
    } phase_t;

    logic       search_clear_n;
    logic       result_clear_n;
    logic [5:0] wait_count;
    logic       searching;
    phase_t     phase;
    logic [4:0] trial_bit;
    logic       start;
    logic       decide;
    logic       next_trial;
    logic       finish;

    // Derive the clears
    // The sequencer clear is taken from the pins alone. Gating it by cal_done would
    // feed a register back into its own clear and give a runt when pd races that edge.
    // Both clears are made in always_comb, which runs once at time zero after every
    // always_ff has started, so a clear held low from time zero still clears the
    // registers in simulation. A continuous assignment there gives no edge, and the
    // outputs stay unknown until the first clock, which pd holds off.
    always_comb begin
        search_clear_n = rst_n & ~pd;
        result_clear_n = rst_n;
    end

    // Decode sequencer steps
    assign start      = ~cal_done & ~searching & (wait_count == WAIT_CLOCKS - 6'd1);
    assign decide     = searching & (phase == COMPARE);
    assign next_trial = searching & (phase == DECIDED) & ~trial_bit[0];
    assign finish     = searching & (phase == DECIDED) & trial_bit[0];

    // Count the wait
    // Only the count LSB changes on the first edge after a release, so a release
    // close to a clock edge moves the wait by at most one clock.
    always_ff @(posedge clk or negedge search_clear_n) begin
        if (!search_clear_n)
            wait_count <= '0;
        else if (~cal_done & ~searching & (wait_count != WAIT_CLOCKS - 6'd1))
            wait_count <= wait_count + 6'd1;
    end

    // Step the trials
    always_ff @(posedge clk or negedge search_clear_n) begin
        if (!search_clear_n) begin
            searching <= 1'b0;
            phase     <= DISCHARGE;
            trial_bit <= '0;
        end else if (start) begin
            searching <= 1'b1;
            phase     <= DISCHARGE;
            trial_bit <= 5'b10000;
        end else if (searching) begin
            case (phase)
                DISCHARGE: phase <= CHARGE;
                CHARGE:    phase <= COMPARE;
                COMPARE:   phase <= DECIDED;
                DECIDED: begin
                    phase     <= DISCHARGE;
                    trial_bit <= trial_bit >> 1;
                    searching <= ~trial_bit[0];
                end
            endcase
        end
    end

    // Drive the replica and comparator strobe
    always_ff @(posedge clk or negedge search_clear_n) begin
        if (!search_clear_n) begin
            rep_rst <= 1'b1;
            rep_chg <= 1'b0;
            cmp_clk <= 1'b0;
        end else if (searching) begin
            rep_rst <= (phase == DECIDED);
            rep_chg <= (phase == DISCHARGE);
            cmp_clk <= (phase == CHARGE);
        end
    end

    // Flag the finished search
    // pd stops a search through the sequencer only, so cal_done rises on the last
    // edge or not at all, and only rst_n clears it.
    always_ff @(posedge clk or negedge result_clear_n) begin
        if (!result_clear_n)
            cal_done <= 1'b0;
        else if (finish)
            cal_done <= 1'b1;
    end

    // Hold every bank switch on until the first search
    // Only rst_n sets init, so a search that pd interrupts restarts with init low.
    always_ff @(posedge clk or negedge result_clear_n) begin
        if (!result_clear_n)
            init <= 1'b1;
        else if (start)
            init <= 1'b0;
    end

    // Update the code
    // Only rst_n clears the code asynchronously. pd leaves it alone, so a pd edge
    // at the last bit can never leave a partly cleared code marked as finished.
    always_ff @(posedge clk or negedge result_clear_n) begin
        if (!result_clear_n)
            code <= '0;
        else if (start)
            code <= 5'b10000;
        else if (decide & ~cmp)
            code <= code & ~trial_bit;
        else if (next_trial)
            code <= code | (trial_bit >> 1);
    end

endmodule
