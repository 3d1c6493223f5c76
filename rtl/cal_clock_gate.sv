// Clock gate of the calibration table

`timescale 1ns/1ps

module cal_clock_gate (
    input  logic clk,
    input  logic enable,
    output logic gated_clk
);

`ifdef SYNTHESIS
    sg13g2_lgcp_1 gate (
        .CLK  (clk),
        .GATE (enable),
        .GCLK (gated_clk)
    );
`else
    // Hold the enable while clk is high, as the kit's cell does
    logic enabled;

    always_latch
        if (!clk)
            enabled <= enable;

    assign gated_clk = clk && enabled;
`endif

endmodule
