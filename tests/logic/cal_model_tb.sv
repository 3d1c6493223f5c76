// cal_ctrl against the analog model's table

`timescale 1ns/1ps

module cal_model_tb;

    localparam real PERIOD     = 4.0;
    localparam int  LEVELS     = 10;
    localparam int  CODES      = 32;
    localparam int  TAPS       = 8;
    localparam int  RUN_CLOCKS = 20000;

    // Model table
    real rise [LEVELS * CODES * CODES];
    real threshold [TAPS];
    real det_settle;
    real tap_settle;

    // Expected result of the model's search
    int  expected_count;
    int  expected_entry [32];
    bit  expected_fail;

    // Case settings from plusargs
    string case_name;
    bit    never_ack;
    int    reset_at_level;

    // Stimulus and DUT
    logic       clk = 1'b0;
    logic       comparator_clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       above = 1'b0;
    logic       pilot_ack = 1'b0;
    logic [4:0] gain_sel = 5'd0;
    logic [4:0] code1;
    logic [4:0] code2;
    logic [7:0] tap_sel;
    logic       pilot_en;
    logic       pilot_up;
    logic       cal_done;
    logic       cal_fail;

    initial forever begin
        #(PERIOD / 2) comparator_clk = ~comparator_clk;
        #0 clk = ~clk;
    end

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
    int failures = 0;

    task automatic check(input bit condition, input string what);
        if (!condition) begin
            failures++;
            $display("  FAIL at %0t ns: %s", $realtime, what);
        end
    endtask

    // Read the table and the expected entries
    task automatic read_inputs;
        string path;
        string line;
        int    file;
        int    index;
        int    count;
        real   value;
        int    number;

        if (!$value$plusargs("table=%s", path))
            $fatal(1, "no +table= given");
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "can't open %s", path);
        index = 0;
        while (!$feof(file)) begin
            line = "";
            void'($fgets(line, file));
            if (line.len() == 0 || line.substr(0, 0) == "#")
                continue;
            if ($sscanf(line, "%f", value) != 1)
                $fatal(1, "%s: can't read '%s'", path, line);
            if (index == 0 && int'(value) != LEVELS)
                $fatal(1, "%s: %0d levels, not %0d", path, int'(value), LEVELS);
            else if (index == 1 && int'(value) != TAPS)
                $fatal(1, "%s: %0d taps, not %0d", path, int'(value), TAPS);
            else if (index == 2)
                det_settle = value;
            else if (index == 3)
                tap_settle = value;
            else if (index < 4 + TAPS)
                threshold[index - 4] = value;
            else if (index < 4 + TAPS + LEVELS * CODES * CODES)
                rise[index - 4 - TAPS] = value;
            else
                $fatal(1, "%s: more values than the table holds", path);
            index++;
        end
        $fclose(file);
        if (index != 4 + TAPS + LEVELS * CODES * CODES)
            $fatal(1, "%s: %0d values, not %0d", path, index, 4 + TAPS + LEVELS * CODES * CODES);

        if (!$value$plusargs("expected=%s", path))
            $fatal(1, "no +expected= given");
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "can't open %s", path);
        if ($fscanf(file, "%d %d", count, number) != 2)
            $fatal(1, "%s: no count and failure flag", path);
        expected_count = count;
        expected_fail = number != 0;
        for (int k = 0; k < count; k++)
            if ($fscanf(file, "%d", expected_entry[k]) != 1)
                $fatal(1, "%s: entry %0d missing", path, k);
        $fclose(file);
    endtask

    // Pilot source: 4 dB a raise, acknowledged four clocks later
    int  level = 0;
    bit  pilot_on = 1'b0;
    bit  up_seen = 1'b0;
    int  settle = -1;
    int  raises = 0;

    always @(posedge clk) begin
        up_seen <= pilot_up;
        if (!pilot_en) begin
            pilot_on  <= 1'b0;
            level     <= 0;
            settle    <= -1;
            pilot_ack <= 1'b0;
        end else begin
            pilot_on <= 1'b1;
            if (pilot_up && !up_seen) begin
                level  <= level + 1;
                raises <= raises + 1;
                settle <= 4;
            end else if (settle > 0) begin
                settle <= settle - 1;
            end else if (settle == 0 && !never_ack) begin
                pilot_ack <= 1'b1;
                settle    <= -1;
            end
            if (!pilot_up && pilot_ack && settle < 0)
                pilot_ack <= 1'b0;
        end
    end

    // Analog model: detector rise and tap threshold, one slot of settling left
    int   edges = 0;
    int   last_change = 0;
    logic [19:0] sampled = '0;
    logic [19:0] previous = '0;
    bit   sampled_valid = 1'b0;
    int   tap_errors = 0;

    always @(code1 or code2 or tap_sel or level or pilot_on)
        last_change = edges;

    function automatic int tap_index(input logic [7:0] onehot);
        for (int k = 0; k < TAPS; k++)
            if (onehot == 8'(1 << k))
                return k;
        return -1;
    endfunction

    function automatic real detector(input logic [19:0] state);
        if (!state[19])
            return 0.0;
        return rise[(int'(state[18:15]) * CODES + int'(state[14:10])) * CODES + int'(state[9:5])];
    endfunction

    always @(posedge comparator_clk) begin : comparator
        logic [19:0] pins;
        real now;
        real tap;
        int  index;
        bit  decision;

        edges = edges + 1;
        index = tap_index(tap_sel);
        if (index < 0) begin
            if (rst_n)
                tap_errors++;
            index = 0;
        end
        pins = {pilot_on, 4'(level), code1, code2, 5'(index)};
        if (!sampled_valid || pins !== sampled) begin
            previous = sampled_valid ? sampled : pins;
            sampled = pins;
            sampled_valid = 1'b1;
        end

        now = detector(pins);
        tap = threshold[index];
        now = now + det_settle * (detector(previous) - now);
        tap = tap + tap_settle * (threshold[int'(previous[4:0])] - tap);
        decision = now > tap;

        // A state judged less than two edges after it was applied is unsettled, so the
        // model inverts that decision.
        if (edges - last_change < 2)
            decision = !decision;
        above <= #1.7 decision;
    end

    // Table writes inside the DUT
    int written [32];
    int writes = 0;

    always @(posedge clk)
        if (dut.entry_write === 1'b1) begin
            if (writes < 32)
                written[writes] = {code1, code2};
            check(dut.target == 5'(writes), $sformatf("entry %0d written as target %0d", writes, dut.target));
            writes++;
        end

    // Unknown outputs after reset
    wire [22:0] outputs = {code1, code2, tap_sel, pilot_en, pilot_up, cal_done, cal_fail};

    task automatic reset_and_release;
        rst_n = 1'b0;
        repeat (3) @(negedge clk);
        edges = 0;
        last_change = 0;
        writes = 0;
        raises = 0;
        rst_n = 1'b1;
    endtask

    int run_clocks;

    task automatic run_to_end;
        run_clocks = 0;
        while (!cal_done && !cal_fail && run_clocks < RUN_CLOCKS) begin
            @(posedge clk);
            run_clocks++;
            if ((^outputs) === 1'bx)
                check(1'b0, "unknown output");
        end
        check(cal_done || cal_fail, $sformatf("finished within %0d clocks", RUN_CLOCKS));
        repeat (4) @(posedge clk);
        #0.1;
    endtask

    // One case
    initial begin
        $timeformat(-9, 1, "", 0);
        if (!$value$plusargs("case=%s", case_name))
            case_name = "normal";
        never_ack = $test$plusargs("never_ack");
        if (!$value$plusargs("reset_at_level=%d", reset_at_level))
            reset_at_level = -1;
        read_inputs();
        $display("case %s: model expects %0d entries%s", case_name, expected_count,
                 expected_fail ? " and cal_fail" : "");

        repeat (2) @(negedge clk);
        reset_and_release();

        // Reset again in the middle of the level set
        if (reset_at_level >= 0) begin
            wait (level == reset_at_level && pilot_on);
            repeat (3) @(posedge clk);
            check(!cal_done && !cal_fail && dut.leveled === 1'b0, "reset lands in the level set");
            @(negedge clk);
            reset_and_release();
        end

        run_to_end();

        // Compare with the model's search
        if (never_ack) begin
            check(cal_fail && !cal_done, "cal_fail after a missing acknowledge");
        end else if (expected_fail) begin
            check(cal_fail && !cal_done, "cal_fail set as the model expects");
        end else begin
            check(cal_done && !cal_fail, "cal_done set as the model expects");
        end
        if (!never_ack) begin
            check(writes == expected_count,
                  $sformatf("%0d table writes, model %0d", writes, expected_count));
            for (int k = 0; k < expected_count && k < writes; k++)
                check(written[k] == expected_entry[k],
                      $sformatf("entry %0d is (%0d, %0d), model (%0d, %0d)", k,
                                written[k] >> 5, written[k] & 31,
                                expected_entry[k] >> 5, expected_entry[k] & 31));
        end
        check(!pilot_en && !pilot_up, "pilot released at the end");
        check(tap_errors == 0, $sformatf("%0d edges with tap_sel not one-hot", tap_errors));

        // Read the table back through gain_sel
        if (cal_done)
            for (int k = 0; k < 32; k++) begin
                gain_sel = 5'(k);
                repeat (2) @(posedge clk);
                #0.1;
                check({code1, code2} == 10'(expected_entry[k]), $sformatf("gain_sel %0d reads its entry", k));
            end

        $display("case %s: raises %0d, writes %0d, %0d clocks from reset release to %s", case_name,
                 raises, writes, run_clocks, cal_done ? "cal_done" : "cal_fail");
        $display("case_failures = %0d", failures);
        $finish(0);
    end

    // Stop a hung bench
    initial begin
        #(PERIOD * 4 * RUN_CLOCKS);
        $display("FAIL: testbench hung");
        $display("case_failures = %0d", failures + 1);
        $finish(0);
    end

endmodule
