// Calibration logic testbench

`timescale 1ps / 10fs

module cal_sar_tb;

    localparam realtime PERIOD = 8000.0;
    localparam realtime GATE_SETTLE = 1000.0;   // clock gate's three cells, 0.26 ns at slow
    localparam realtime COMPARE_RESET_DELAY = 200.0;
    localparam real C_UNIT = 0.028;         // code step against the fixed capacitor
    localparam real TARGET = 1.3;           // code 0 at +30 %, near code 31 at -30 %
    localparam int WAIT_EDGES = 40;
    localparam int DONE_EDGE = 60;
    localparam int RUN_LIMIT = 400;
    localparam int BENCH_LIMIT = 400000;

    // Widen the windows for cell delays
    // A gate-level netlist needs time to settle after each edge, and its charge
    // pulse differs from one period by the rise and fall skew of its cells.
`ifdef SDF_FILE
    localparam realtime SETTLE = 1500.0;
    localparam realtime COMPARE_DELAY = 2500.0;
    localparam realtime CHARGE_TOLERANCE = 60.0;
    localparam realtime EARLY_WINDOW = PERIOD / 2.0 + SETTLE;
    localparam realtime LATE_WINDOW = SETTLE;
`else
    localparam realtime SETTLE = 0.5;
    localparam realtime COMPARE_DELAY = 600.0;
    localparam realtime CHARGE_TOLERANCE = 0.5;
    localparam realtime EARLY_WINDOW = 300.0;
    localparam realtime LATE_WINDOW = 300.0;
`endif

    logic       clk_source = 1'b0;
    logic       clk_pin;
    logic       clk;
    logic       rst_n = 1'b0;
    logic       pd = 1'b1;
    logic       cmp = 1'b0;
    logic [4:0] code;
    logic       cal_done;
    logic       rep_rst;
    logic       rep_chg;
    logic       cmp_clk;
    logic       init;

    logic       gate_enabled = 1'b1;
    logic       hold_check = 1'b0;
    logic       charged = 1'b0;
    logic [4:0] trial_code;
    real        spread = 0.0;
    realtime    edge_time = 0.0;
    realtime    charge_start = 0.0;
    realtime    pd_rise_time = 0.0;
    realtime    pin_rise_time = 0.0;
    realtime    stop_time = 0.0;
    realtime    done_time = 0.0;
    int         edges = 0;
    int         counted_edge = 0;
    int         lag = 0;
    logic       lag_found = 1'b0;
    logic       init_fell = 1'b0;
    realtime    clk_edge_time = 0.0;
    int         init_fall_edge = 0;
    realtime    init_fall_time = 0.0;
    int         early_starts = 0;
    int         late_starts = 0;
    int         failures = 0;
    int         unknown_outputs = 0;
    int         runs = 0;
    int         seed = 20251;

    cal_sar dut (
        .clk(clk),
        .rst_n(rst_n),
        .pd(pd),
        .cmp(cmp),
        .code(code),
        .cal_done(cal_done),
        .rep_rst(rep_rst),
        .rep_chg(rep_chg),
        .cmp_clk(cmp_clk),
        .init(init)
    );

    // Clock gate from the kit's cell models
    // gate_enabled low holds the NOR2's inputs low, so the clock runs through pd
    // and after cal_done.
    clock_gate pin_gate (
        .clk(clk_pin),
        .pd(pd & gate_enabled),
        .cal_done(cal_done & gate_enabled),
        .sar_clk(clk)
    );

    // Annotate the cell delays
    initial $sdf_annotate(`GATE_SDF, pin_gate);
`ifdef SDF_FILE
    initial $sdf_annotate(`SDF_FILE, dut);
`endif

    // Drive the clock pin
    // The pin runs in antiphase to clk_source, so the tasks that step on
    // clk_source rising act mid-cycle of the logic.
    always #(PERIOD / 2.0) clk_source = ~clk_source;

    assign clk_pin = ~clk_source;


    // Replica capacitance
    function automatic real capacitance(input real code_value);
        return 1.0 + C_UNIT * code_value;
    endfunction

    function automatic real needed_capacitance(input real rc_spread);
        return TARGET / (1.0 + rc_spread);
    endfunction

    // Nearest code by exhaustive search
    function automatic int nearest_code(input real rc_spread);
        real error;
        real best_error;
        int  best;
        best = 0;
        best_error = 1.0e9;
        for (int n = 0; n < 32; n++) begin
            error = capacitance(n) - needed_capacitance(rc_spread);
            if (error < 0.0)
                error = -error;
            if (error < best_error) begin
                best_error = error;
                best = n;
            end
        end
        return best;
    endfunction

    // Truncated code for comparison
    function automatic int truncated_code(input real rc_spread);
        int best;
        best = 0;
        for (int n = 0; n < 32; n++)
            if (capacitance(n) <= needed_capacitance(rc_spread))
                best = n;
        return best;
    endfunction

    task automatic fail(input string message);
        failures++;
        if (failures <= 40)
            $display("  FAIL at %0.3f ns: %s", $realtime / 1000.0, message);
    endtask

    // Count logic edges since release
    always @(posedge clk or negedge rst_n or posedge pd) begin
        if (rst_n !== 1'b1 || (pd && cal_done !== 1'b1)) begin
            edges = 0;
            lag = 0;
            lag_found = 1'b0;
        end else if (clk && cal_done !== 1'b1) begin
            edges = edges + 1;
            counted_edge = edges;
            edge_time = $realtime;
        end
    end

    always @(posedge pd) pd_rise_time = $realtime;

    always @(posedge clk) clk_edge_time = $realtime;

    // Note each stop of a search
    always @(posedge pd or negedge rst_n) stop_time = $realtime;

    // Check the gate's cells carry delays
    // The pin reaches the logic through the NAND2 and inverter in 71 ps at fast.
    always @(posedge clk_pin) pin_rise_time = $realtime;

    always @(posedge clk) begin
        if ($realtime - pin_rise_time < 40.0)
            fail("logic clock follows the pin without cell delays");
    end

    // Check the clock stays stopped behind the gate
    always @(posedge clk) begin
        if (gate_enabled && rst_n === 1'b1 &&
            ((pd && $realtime - pd_rise_time > GATE_SETTLE) ||
             (cal_done === 1'b1 && $realtime - done_time > GATE_SETTLE)))
            fail("logic clock edge behind a closed gate");
    end

    // Check outputs for unknowns and idle replica
    // Sample a settling time after each event and on every clk_source edge, so an
    // output that stays unknown from time zero is seen too. In RTL the settling
    // time is half a picosecond, since every stimulus sits on whole picoseconds.
    always @(code or cal_done or rep_rst or rep_chg or cmp_clk or init or pd or rst_n or posedge clk or
             clk_source) begin
        #(SETTLE);
        if ((^{code, cal_done, rep_rst, rep_chg, cmp_clk, init}) === 1'bx) begin
            unknown_outputs++;
            if (unknown_outputs <= 10)
                $display("  UNKNOWN at %0.3f ns: code %b cal_done %b rep_rst %b rep_chg %b cmp_clk %b init %b",
                         $realtime / 1000.0, code, cal_done, rep_rst, rep_chg, cmp_clk, init);
        end
        if ($realtime - stop_time >= SETTLE &&
            (rst_n !== 1'b1 || pd || cal_done === 1'b1 || edges - lag <= WAIT_EDGES) &&
            !(rep_rst === 1'b1 && rep_chg === 1'b0 && cmp_clk === 1'b0))
            fail($sformatf("replica not idle (edge %0d, pd %b, cal_done %b, rst %b chg %b strobe %b)",
                           edges - lag, pd, cal_done, rep_rst, rep_chg, cmp_clk));
        if (rst_n === 1'b0 && (code !== 5'd0 || cal_done !== 1'b0))
            fail("code or cal_done not cleared in reset");
        if (rst_n === 1'b0 && init !== 1'b1)
            fail("init not set in reset");
        if (rst_n === 1'b1 && !init_fell && init !== 1'b1)
            fail("init low before the first search");
        if (rst_n === 1'b1 && $realtime - stop_time >= SETTLE && init !== 1'b0 &&
            (cal_done === 1'b1 || !(rep_rst === 1'b1 && rep_chg === 1'b0 && cmp_clk === 1'b0)))
            fail($sformatf("init high in a search or after cal_done (cal_done %b)", cal_done));
    end

    // Check init falls once, on the edge that starts the first search
    // Only rst_n sets init again, so a rise with rst_n high is a glitch or a
    // second start. A gate-level netlist may still take the start edge just after
    // pd rises, as it may take the cal_done edge, and that edge is not counted, so
    // it is numbered here from the last counted edge.
    always @(negedge rst_n) init_fell = 1'b0;

    always @(posedge init) begin
        if (rst_n === 1'b1)
            fail("init rose with rst_n high");
    end

    always @(negedge init) begin
        int number;
        if (rst_n === 1'b1) begin
            init_fell = 1'b1;
            init_fall_time = $realtime;
            number = counted_edge;
            if (clk_edge_time > edge_time && pd_rise_time > edge_time &&
                clk_edge_time - pd_rise_time < EARLY_WINDOW)
                number = counted_edge + 1;
            init_fall_edge = clk_edge_time > edge_time ? -1 : number;
            if ($realtime - clk_edge_time > SETTLE || (number != WAIT_EDGES && number != WAIT_EDGES + 1))
                fail($sformatf("init fell %0.3f ns after edge %0d, not on edge %0d or %0d",
                               ($realtime - clk_edge_time) / 1000.0, number, WAIT_EDGES, WAIT_EDGES + 1));
        end
    end

    // Check the finished code holds
    // The cal_done edge arms the check in the nonblocking region, after the
    // checker below has seen that edge, and only rst_n disarms it.
    always @(posedge cal_done) hold_check <= 1'b1;

    always @(negedge rst_n) hold_check = 1'b0;

    always @(code or cal_done) begin
        if (hold_check && rst_n === 1'b1)
            fail($sformatf("code or cal_done moved after the search finished (code %0d, cal_done %b)",
                           code, cal_done));
    end

    // Check the cal_done edge
    always @(posedge cal_done) begin
        done_time = $realtime;
        #(SETTLE);
        if (edges - lag != DONE_EDGE && done_time - pd_rise_time > GATE_SETTLE + SETTLE)
            fail($sformatf("cal_done rose on edge %0d, not %0d", edges - lag, DONE_EDGE));
`ifdef SDF_FILE
        if (done_time - edge_time < 100.0)
            fail("cal_done follows its clock edge without cell delays");
`endif
    end

    // Model the replica
    // A pulse that a stop cuts or starts within the settling time is not judged,
    // since the replica is off and the next search begins with a reset.
    always @(posedge rep_rst) charged = 1'b0;

    always @(posedge rep_chg) begin
        charge_start = $realtime;
        charged = 1'b0;
        #(SETTLE);
        if (stop_time < charge_start - SETTLE) begin
            if (rep_rst !== 1'b0 || cmp_clk !== 1'b0)
                fail("charge overlaps replica reset or strobe");

            // Take the first charge's clock as the start of the search
            // A release while the pin is high gives the gate an edge that the logic
            // may take after its clear or not, so 40 and 41 clocks are both accepted.
            if (!lag_found) begin
                lag = edges - WAIT_EDGES - 1;
                lag_found = 1'b1;
                if (lag == 0)
                    early_starts++;
                else if (lag == 1)
                    late_starts++;
                else
                    fail($sformatf("search starts %0d clocks after the release", edges - 1));
                if (init_fall_time > stop_time && init_fall_edge >= 0 && init_fall_edge != WAIT_EDGES + lag)
                    fail($sformatf("init fell on edge %0d, search started on edge %0d",
                                   init_fall_edge, WAIT_EDGES + lag));
            end
            if (edges - lag < WAIT_EDGES + 1 || edges - lag > DONE_EDGE - 3 ||
                (edges - lag - WAIT_EDGES - 1) % 4 != 0)
                fail($sformatf("charge starts on edge %0d", edges - lag));
        end
        trial_code = code;
    end

    always @(negedge rep_chg) begin
        realtime width;
        width = $realtime - charge_start;
        #(SETTLE);
        if (stop_time < charge_start - SETTLE) begin
            charged = (width > PERIOD - CHARGE_TOLERANCE) && (width < PERIOD + CHARGE_TOLERANCE) && rep_rst === 1'b0;
            if (!charged)
                fail($sformatf("charge pulse lasts %0.3f ns", width / 1000.0));
        end
    end

    // Model the comparator
    always @(posedge cmp_clk) begin
        realtime strobe_start;
        strobe_start = $realtime;
        #(SETTLE);
        if (stop_time < strobe_start - SETTLE &&
            (edges - lag < WAIT_EDGES + 2 || edges - lag > DONE_EDGE - 2 ||
             (edges - lag - WAIT_EDGES - 2) % 4 != 0))
            fail($sformatf("strobe starts on edge %0d", edges - lag));
        #(COMPARE_DELAY - SETTLE);
        if (cmp_clk === 1'b1 && stop_time < strobe_start - SETTLE) begin
            if (!charged || rep_rst !== 1'b0 || rep_chg !== 1'b0 || code !== trial_code) begin
                fail("strobe without a one-clock charge at a steady code");
                cmp = 1'b0;
            end else begin
                cmp = capacitance(code) - C_UNIT / 2.0 < needed_capacitance(spread);
            end
        end
    end

    always @(negedge cmp_clk) begin
        #(COMPARE_RESET_DELAY);
        cmp = 1'b0;
    end

    // Keep a release clear of the logic edges
    // A gate-level netlist sees a release within its input and clock tree delays
    // of an edge on that edge or the next one, which shifts the search by a clock.
    task automatic wait_clear_of_edge();
`ifdef SDF_FILE
        realtime phase;
        phase = $realtime - PERIOD * $floor($realtime / PERIOD);
        if (phase > PERIOD - SETTLE)
            #(PERIOD - phase + SETTLE);
        else if (phase < SETTLE)
            #(SETTLE - phase);
`endif
    endtask

    // Reset and release with pd low
    task automatic restart(input real new_spread, input realtime offset);
        rst_n = 1'b0;
        pd = 1'b0;
        repeat (3) @(posedge clk_source);
        spread = new_spread;
        #(offset);
        wait_clear_of_edge();
        rst_n = 1'b1;
        runs++;
    endtask

    task automatic wait_for_edge(input int count);
        int cycles;
        cycles = 0;
        while (edges - lag < count && cycles < 2 * RUN_LIMIT) begin
            @(posedge clk or negedge clk_source);
            #1;
            cycles++;
        end
        if (edges - lag != count)
            fail($sformatf("logic never reached edge %0d", count));
    endtask

    task automatic wait_for_done(input string label);
        int cycles;
        cycles = 0;
        while (cal_done !== 1'b1 && cycles < RUN_LIMIT) begin
            @(posedge clk_source);
            cycles++;
        end
        if (cal_done !== 1'b1)
            fail({label, ": cal_done never rose"});
    endtask

    task automatic check_code(input string label);
        int expected;
        expected = nearest_code(spread);
        if (code !== expected[4:0])
            fail($sformatf("%s: spread %+.4f gave code %0d, expected %0d", label, spread, code, expected));
    endtask

    function automatic real random_spread();
        int draw;
        draw = $random(seed);
        if (draw < 0)
            draw = -draw;
        return -0.30 + 0.60 * (draw % 100000) / 100000.0;
    endfunction

    // Reset from the power-up state
    // rst_n is low and pd high from time zero, with cmp unknown and the clock
    // stopped, so only the asynchronous clears can make the outputs known. Both
    // pins take their levels in their declarations, which gives the logic no
    // event, as the d_cosim bridges give none at time zero.
    task automatic run_reset_unknowns();
        $display("case reset_unknowns");
        gate_enabled = 1'b1;
        cmp = 1'bx;

        // Sample the outputs a settling time after time zero
        #(SETTLE);
        if ((^{code, cal_done, rep_rst, rep_chg, cmp_clk, init}) === 1'bx) begin
            unknown_outputs++;
            $display("  UNKNOWN after time zero: code %b cal_done %b rep_rst %b rep_chg %b cmp_clk %b init %b",
                     code, cal_done, rep_rst, rep_chg, cmp_clk, init);
        end

        repeat (5) @(posedge clk_source);
        gate_enabled = 1'b0;
        repeat (5) @(posedge clk_source);
        wait_clear_of_edge();
        pd = 1'b0;
        repeat (5) @(posedge clk_source);
        pd = 1'b1;
        #1234;
        wait_clear_of_edge();
        rst_n = 1'b1;
        repeat (60) @(posedge clk_source);
        if (cal_done !== 1'b0 || code !== 5'd0 || edges != 0 || init !== 1'b1)
            fail("search moved while pd was high after reset");
        gate_enabled = 1'b1;
        $display("  unknown outputs so far %0d, failures so far %0d", unknown_outputs, failures);
    endtask

    // Power-on reset under pd
    task automatic run_reset_under_pd();
        $display("case reset_under_pd");
        for (int gate = 1; gate >= 0; gate--) begin
            gate_enabled = gate[0];
            rst_n = 1'b0;
            pd = 1'b1;
            repeat (3) @(posedge clk_source);
            spread = 0.12;
            #1234;
            wait_clear_of_edge();
            rst_n = 1'b1;
            runs++;
            repeat (60) @(posedge clk_source);
            if (cal_done !== 1'b0 || code !== 5'd0 || edges != 0)
                fail("search moved while pd was high after reset");
            #2500;
            wait_clear_of_edge();
            pd = 1'b0;
            wait_for_done("reset_under_pd");
            check_code("reset_under_pd");
        end
        $display("  gate on and off, failures so far %0d", failures);
    endtask

    // Spread sweep
    task automatic run_spread_sweep();
        int rounded;
        int count;
        $display("case spread_sweep");
        gate_enabled = 1'b1;
        rounded = 0;
        count = 0;
        for (int step = 0; step <= 120; step++) begin
            restart(-0.30 + 0.005 * step, (step * 1370) % 8000);
            wait_for_done("spread_sweep");
            check_code("spread_sweep");
            if (nearest_code(spread) != truncated_code(spread))
                rounded++;
            count++;
        end
        for (int draw = 0; draw < 100; draw++) begin
            restart(random_spread(), (draw * 2917) % 8000);
            wait_for_done("spread_sweep");
            check_code("spread_sweep");
            if (nearest_code(spread) != truncated_code(spread))
                rounded++;
            count++;
        end
        $display("  %0d spreads, %0d where rounding differs from truncation, failures so far %0d",
                 count, rounded, failures);
    endtask

    // Both sides of every code boundary
    task automatic run_code_boundaries();
        real boundary;
        int expected;
        int count;
        $display("case code_boundaries");
        gate_enabled = 1'b1;
        count = 0;
        for (int n = 0; n < 31; n++) begin
            boundary = capacitance(n + 0.5);
            for (int side = -1; side <= 1; side += 2) begin
                restart(TARGET / (boundary * (1.0 + side * 1.0e-6)) - 1.0, (n * 2731 + side * 977 + 1000) % 8000);
                expected = side < 0 ? n : n + 1;
                if (nearest_code(spread) != expected)
                    fail($sformatf("bench model puts spread %+.6f at code %0d, not %0d",
                                   spread, nearest_code(spread), expected));
                wait_for_done("code_boundaries");
                check_code($sformatf("code_boundaries %0d %s", n, side < 0 ? "below" : "above"));
                count++;
            end
        end
        $display("  %0d searches beside 31 boundaries, failures so far %0d", count, failures);
    endtask

    // pd pulse at every search clock
    task automatic run_pd_mid_search();
        realtime offsets[3] = '{300.0, 4000.0, 7700.0};
        realtime widths[2] = '{500.0, 30000.0};
        int count;
        $display("case pd_mid_search");
        count = 0;
        for (int gate = 1; gate >= 0; gate--) begin
            gate_enabled = gate[0];
            for (int event_edge = 1; event_edge < DONE_EDGE; event_edge++) begin
                for (int o = 0; o < 3; o++) begin
                    for (int w = 0; w < 2; w++) begin
                        restart(-0.28 + 0.56 * event_edge / DONE_EDGE, 3000.0);
                        wait_for_edge(event_edge);
                        #(edge_time + offsets[o] - $realtime);
                        pd = 1'b1;
                        #(widths[w] / 2.0);
                        if (cal_done !== 1'b0 && (event_edge - DONE_EDGE) * PERIOD + offsets[o] < -EARLY_WINDOW)
                            fail($sformatf("cal_done set by pd at edge %0d", event_edge));
                        #(widths[w] / 2.0);
                        wait_clear_of_edge();
                        pd = 1'b0;
                        wait_for_done("pd_mid_search");
                        check_code($sformatf("pd_mid_search edge %0d", event_edge));
                        count++;
                    end
                end
            end
        end
        $display("  %0d pulses, failures so far %0d", count, failures);
    endtask

    // pd close to the last bit and cal_done edges
    task automatic run_pd_last_bit();
        realtime offsets[17] = '{-4000.0, -1000.0, -100.0, -25.0, -20.0, -15.0, -5.0, -1.0, 0.0,
                                 1.0, 5.0, 15.0, 20.0, 25.0, 100.0, 1000.0, 4000.0};
        realtime target_time;
        int finished;
        int returned;
        logic [4:0] kept_code;
        $display("case pd_last_bit");
        finished = 0;
        returned = 0;
        for (int gate = 1; gate >= 0; gate--) begin
            gate_enabled = gate[0];
            for (int target = DONE_EDGE - 1; target <= DONE_EDGE; target++) begin
                for (int o = 0; o < 17; o++) begin
                    restart(-0.27 + 0.03 * o, 5100.0);
                    wait_for_edge(target - 1);
                    target_time = edge_time + PERIOD + offsets[o];
                    #(target_time - $realtime);
                    pd = 1'b1;
                    #42500;
                    if (cal_done === 1'b1) begin
                        finished++;
                        check_code($sformatf("pd_last_bit edge %0d offset %0.0f ps", target, offsets[o]));
                        if ((target - DONE_EDGE) * PERIOD + offsets[o] < -EARLY_WINDOW)
                            fail($sformatf("pd before the cal_done edge (edge %0d, %0.0f ps) left the search finished",
                                           target, offsets[o]));
                        kept_code = code;
                        wait_clear_of_edge();
                        pd = 1'b0;
                        repeat (80) @(posedge clk_source);
                        if (code !== kept_code || cal_done !== 1'b1)
                            fail("finished code lost after pd");
                    end else begin
                        returned++;
                        if ((target - DONE_EDGE) * PERIOD + offsets[o] > LATE_WINDOW)
                            fail($sformatf("pd after the cal_done edge (%0.0f ps) cleared cal_done", offsets[o]));
                        wait_clear_of_edge();
                        pd = 1'b0;
                        wait_for_done("pd_last_bit");
                        check_code($sformatf("pd_last_bit rerun edge %0d offset %0.0f ps", target, offsets[o]));
                    end
                end
            end
        end
        $display("  %0d finished, %0d returned to the wait, failures so far %0d", finished, returned, failures);
    endtask

    // pd swept across the cal_done edge
    task automatic run_pd_edge_sweep();
        realtime target_time;
        realtime offset;
        int finished;
        int returned;
        logic [4:0] kept_code;
        $display("case pd_edge_sweep");
        finished = 0;
        returned = 0;
        for (int gate = 1; gate >= 0; gate--) begin
            gate_enabled = gate[0];
            for (int step = 0; step <= 100; step++) begin
                offset = -1000.0 + 25.0 * step;
                restart(-0.29 + 0.0058 * step, 2600.0);
                wait_for_edge(DONE_EDGE - 1);
                target_time = edge_time + PERIOD + offset;
                #(target_time - $realtime);
                pd = 1'b1;
                #20000;
                if (cal_done === 1'b1) begin
                    finished++;
                    check_code($sformatf("pd_edge_sweep offset %0.0f ps", offset));
                    if (offset < -EARLY_WINDOW)
                        fail($sformatf("pd %0.0f ps before the cal_done edge left the search finished", offset));
                    kept_code = code;
                    wait_clear_of_edge();
                    pd = 1'b0;
                    repeat (80) @(posedge clk_source);
                    if (code !== kept_code || cal_done !== 1'b1)
                        fail("finished code lost after pd");
                end else begin
                    returned++;
                    if (offset > LATE_WINDOW)
                        fail($sformatf("pd %0.0f ps after the cal_done edge cleared cal_done", offset));
                    wait_clear_of_edge();
                    pd = 1'b0;
                    wait_for_done("pd_edge_sweep");
                    check_code($sformatf("pd_edge_sweep rerun offset %0.0f ps", offset));
                end
            end
        end
        $display("  %0d finished, %0d returned to the wait, failures so far %0d", finished, returned, failures);
    endtask

    // pd after cal_done
    task automatic run_pd_after_done();
        realtime widths[4] = '{300.0, 8000.0, 100000.0, 1000000.0};
        realtime offsets[4] = '{0.0, 1234.0, 4000.0, 6100.0};
        $display("case pd_after_done");
        for (int gate = 1; gate >= 0; gate--) begin
            gate_enabled = gate[0];
            restart(-0.05 + 0.2 * gate, 700.0);
            wait_for_done("pd_after_done");
            check_code("pd_after_done");
            for (int p = 0; p < 4; p++) begin
                #(offsets[p]);
                pd = 1'b1;
                #(widths[p]);
                wait_clear_of_edge();
                pd = 1'b0;
                repeat (20) @(posedge clk_source);
            end
            repeat (100) @(posedge clk_source);
            check_code("pd_after_done");
        end
        $display("  gate on and off, failures so far %0d", failures);
    endtask

    // pd released across the clock-high phase
    // rst_n is released under pd, and pd falls in steps of 44 ps from 200 ps before
    // the pin rises to 200 ps after it falls.
    task automatic run_pd_release_sweep();
        realtime offset;
        int early_before;
        int late_before;
        $display("case pd_release_sweep");
        gate_enabled = 1'b1;
        early_before = early_starts;
        late_before = late_starts;
        for (int step = 0; step <= 100; step++) begin
            offset = -200.0 + 44.0 * step;
            rst_n = 1'b0;
            pd = 1'b1;
            repeat (3) @(posedge clk_source);
            spread = -0.29 + 0.0058 * step;
            rst_n = 1'b1;
            runs++;
            repeat (3) @(posedge clk_source);
            #(PERIOD / 2.0 + offset);
            pd = 1'b0;
            wait_for_done("pd_release_sweep");
            check_code($sformatf("pd_release_sweep %0.0f ps from the pin edge", offset));
        end
        $display("  %0d searches started 40 clocks after the release, %0d after 41, failures so far %0d",
                 early_starts - early_before, late_starts - late_before, failures);
    endtask

    // rst_n during and after a search
    task automatic run_reset_restart();
        $display("case reset_restart");
        gate_enabled = 1'b1;
        for (int event_edge = 5; event_edge < DONE_EDGE; event_edge += 9) begin
            restart(0.25, 2200.0);
            wait_for_edge(event_edge);
            #3000;
            rst_n = 1'b0;
            #(SETTLE);
            if (code !== 5'd0 || cal_done !== 1'b0)
                fail("rst_n did not clear the code at once");
            #3000;
            spread = -0.21;
            wait_clear_of_edge();
            rst_n = 1'b1;
            runs++;
            wait_for_done("reset_restart");
            check_code("reset_restart");
        end
        restart(0.08, 4400.0);
        wait_for_done("reset_restart");
        check_code("reset_restart");
        restart(-0.16, 900.0);
        wait_for_done("reset_restart");
        check_code("reset_restart after done");
        $display("  failures so far %0d", failures);
    endtask

    // Stop a hung bench
    initial begin
        repeat (BENCH_LIMIT) @(posedge clk_source);
        $display("failures = %0d", failures + 1);
        $display("unknown_outputs = %0d", unknown_outputs);
        $fatal(1, "cal_sar bench stopped after %0d clocks", BENCH_LIMIT);
    end

    initial begin
        $display("cal_sar bench, %0.0f MHz clock", 1.0e6 / PERIOD);

        run_reset_unknowns();
        run_reset_under_pd();
        run_spread_sweep();
        run_code_boundaries();
        run_pd_mid_search();
        run_pd_last_bit();
        run_pd_edge_sweep();
        run_pd_release_sweep();
        run_pd_after_done();
        run_reset_restart();

        $display("runs = %0d", runs);
        $display("starts_after_41_clocks = %0d", late_starts);
        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
