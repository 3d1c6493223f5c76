// cal_ctrl reset test

`timescale 1ns/1ps

module cal_ctrl_reset_tb;

    localparam real PERIOD     = 4.0;
    localparam int  RUN_CLOCKS = 1200;

    // Stimulus and DUT
    logic       clk = 1'b0;
    logic       rst_n = 1'b1;
    logic       above = 1'bx;
    logic       pilot_ack = 1'bx;
    logic [4:0] gain_sel = 5'bx;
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

    // Scoreboard
    int passed = 0;
    int failed = 0;
    int reset_unknown = 0;

    task automatic check(input bit condition, input string what);
        if (condition) begin
            passed++;
        end else begin
            failed++;
            $display("  FAIL at %0t ns: %s", $realtime, what);
        end
    endtask

    // Unknown outputs, sampled at every edge and input change once reset is applied
    wire [22:0] outputs = {code1, code2, tap_sel, pilot_en, pilot_up, cal_done, cal_fail};
    bit  watching = 1'b0;

    always @(clk or outputs or above or pilot_ack or gain_sel or rst_n)
        if (watching && (^outputs) === 1'bx) begin
            reset_unknown++;
            if (reset_unknown <= 5)
                $display("  unknown output at %0t ns: %b", $realtime, outputs);
        end

    // Drive every input to each value in turn, off the clock edges
    task automatic sweep_inputs(input int clocks);
        for (int k = 0; k < clocks; k++) begin
            @(posedge clk);
            #0.7 above = k[0];
            #0.7 pilot_ack = k[1];
            #0.7 gain_sel = (k % 3 == 0) ? 5'b11111 : 5'(k * 7);
            @(negedge clk);
            #0.5 above = !above;
            #0.5 gain_sel = ~gain_sel;
        end
    endtask

    task automatic check_reset_state(input string when);
        check((^outputs) !== 1'bx, {"outputs known ", when});
        check(code1 === 5'd31 && code2 === 5'd31 && tap_sel === 8'd1, {"reset codes and tap ", when});
        check({pilot_en, pilot_up, cal_done, cal_fail} === 4'b0000, {"reset flags low ", when});
    endtask

    // Random inputs after reset, from a fixed seed
    int seed = 7;

    task automatic run_free(input int clocks);
        for (int k = 0; k < clocks; k++) begin
            @(negedge clk);
            #0.3;
            above     = $random(seed);
            pilot_ack = $random(seed);
            if (k % 50 == 0)
                gain_sel = $random(seed);
        end
    endtask

    initial begin
        $timeformat(-9, 1, "", 0);

        // Power up with unknown inputs, then assert reset between edges
        $display("case reset from power-up");
        repeat (3) @(posedge clk);
        #1.3 rst_n = 1'b0;
        #0.5;
        watching = 1'b1;
        check_reset_state("0.5 ns into reset");
        sweep_inputs(12);
        check_reset_state("after 12 clocks of reset");

        // Release and run through the wait and the level set
        @(negedge clk);
        rst_n = 1'b1;
        $display("case run after release");
        run_free(RUN_CLOCKS);

        // Reset again while the search runs
        $display("case reset during activity");
        #0.9 rst_n = 1'b0;
        #0.5;
        check_reset_state("0.5 ns into the second reset");
        sweep_inputs(6);
        check_reset_state("after 6 clocks of the second reset");
        @(negedge clk);
        rst_n = 1'b1;
        run_free(RUN_CLOCKS / 4);

        check(reset_unknown == 0, $sformatf("%0d unknown output samples", reset_unknown));
        $display("reset_unknown = %0d", reset_unknown);
        $display("%0d passed, %0d failed", passed, failed);
        if (failed != 0)
            $fatal(1, "cal_ctrl reset test failed");
        $finish(0);
    end

endmodule
