// Calibrator clock gate for the logic bench

module clock_gate (clk, pd, cal_done, sar_clk);

    input  clk;
    input  pd;
    input  cal_done;
    output sar_clk;

    wire calen;
    wire gclkb;

    // Gate clk as circuit/calibrator.spice wires it
    sg13g2_nor2_1 en (.Y(calen), .A(pd), .B(cal_done));
    sg13g2_nand2_1 gate (.Y(gclkb), .A(clk), .B(calen));
    sg13g2_inv_1 gclk (.Y(sar_clk), .A(gclkb));

endmodule
