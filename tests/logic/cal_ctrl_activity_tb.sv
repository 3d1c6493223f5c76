// cal_ctrl activity of one calibration

`timescale 1ns/1ps

module cal_ctrl_activity_tb;

    localparam real PERIOD       = 4.0;
    localparam int  LIMIT_CLOCKS = 5000;

    // Pilot and gain of the normal case of the self-checking testbench
    localparam real PILOT_START_DBM = -56.0;
    localparam real TAP0_DBM        = -25.3;
    localparam real GAIN_MAX_DB     = 16.0;
    localparam real COARSE_RATIO    = 6.0;
    localparam real FINE_RATIO      = 2.1;

    // Stimulus and DUT
    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       above = 1'b0;
    logic [4:0] gain_sel = 5'd0;
    logic       pilot_ack;
    logic       pilot_on;
    logic [3:0] level;
    logic [4:0] code1;
    logic [4:0] code2;
    logic [7:0] tap_sel;
    logic       pilot_en;
    logic       pilot_up;
    logic       cal_done;
    logic       cal_fail;

    always #(PERIOD / 2) clk = ~clk;

    cal_ctrl dut (
        .clk       (clk),
        .rst_n     (rst_n),
        .above     (above),
        .pilot_ack (pilot_ack),
        .gain_sel  (gain_sel),
        .code1     (code1),
        .code2     (code2),
        .tap_sel   (tap_sel),
        .pilot_en  (pilot_en),
        .pilot_up  (pilot_up),
        .cal_done  (cal_done),
        .cal_fail  (cal_fail)
    );

    pilot_source source (
        .clk       (clk),
        .pilot_en  (pilot_en),
        .pilot_up  (pilot_up),
        .pilot_ack (pilot_ack),
        .pilot_on  (pilot_on),
        .level     (level)
    );

    // Ideal comparator
    function automatic real stage_db(input int code, input real ratio);
        return 20.0 * $log10((1.0 + code * (ratio - 1.0) / 31.0) / ratio);
    endfunction

    function automatic int tap_index(input logic [7:0] onehot);
        for (int k = 0; k < 8; k++)
            if (onehot == 8'(1 << k))
                return k;
        return 0;
    endfunction

    // Decide on the state before the edge, and resolve within the high phase
    always @(posedge clk) begin : comparator
        real output_dbm;
        output_dbm = PILOT_START_DBM + 4.0 * level + GAIN_MAX_DB
                     + stage_db(code1, COARSE_RATIO) + stage_db(code2, FINE_RATIO);
        above <= #1.2 pilot_on && output_dbm > TAP0_DBM - 0.5 * tap_index(tap_sel);
    end

    // Reset, calibrate, then read every entry out
    string vcd_path;
    int    clocks;

    initial begin
        if (!$value$plusargs("vcd=%s", vcd_path))
            vcd_path = "cal_ctrl_activity.vcd";
        $dumpfile(vcd_path);
        $dumpvars(0, dut);

        repeat (4) @(negedge clk);
        rst_n = 1'b1;
        $display("activity: reset released at %0t ns", $time);

        clocks = 0;
        while (!cal_done && !cal_fail && clocks < LIMIT_CLOCKS) begin
            @(posedge clk);
            clocks++;
        end
        if (!cal_done || cal_fail)
            $fatal(1, "activity: no calibration within %0d clocks (cal_fail %b)", clocks, cal_fail);
        $display("activity: cal_done after %0d clocks", clocks);

        for (int k = 0; k < 32; k++) begin
            @(negedge clk);
            gain_sel = 5'(k);
            @(negedge clk);
        end
        @(negedge clk);
        $display("activity: %0d entries read out, VCD ends at %0t ns", 32, $time);
        $dumpflush;
        $finish(0);
    end

endmodule
