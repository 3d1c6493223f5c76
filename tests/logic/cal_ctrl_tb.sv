// cal_ctrl self-checking testbench

`timescale 1ns/1ps

module cal_ctrl_tb;

    localparam real PERIOD      = 4.0;
    localparam int  RESET_SYNC  = 2;
    localparam int  CASE_CLOCKS = 20000;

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

    // Clocks
    // The comparator sees each edge the insertion delay before the flops do.
    // With no insertion delay the #0 still lets it sample ahead of the flops.
    real insertion = 0.0;

    initial forever begin
        #(PERIOD / 2 - insertion) comparator_clk = ~comparator_clk;
        #(insertion) clk = ~clk;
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
    int passed = 0;
    int failed = 0;
    int reset_unknown = 0;
    int case_failed;

    task automatic check(input bit condition, input string what);
        if (condition) begin
            passed++;
        end else begin
            failed++;
            case_failed++;
            $display("  FAIL at %0t ns: %s", $realtime, what);
        end
    endtask

    // Bench settings, changed by each case
    real pilot_start_dbm;
    real tap0_dbm;
    real gain_max_db;
    real coarse_ratio;
    real fine_ratio;
    int  ack_delay;
    int  release_hold;
    bit  never_ack;
    bit  never_release;
    real resolve_min;
    real resolve_max;
    int  dip_code;
    real dip_db;

    task automatic defaults;
        pilot_start_dbm = -56.0;
        tap0_dbm        = -25.3;
        gain_max_db     = 16.0;
        coarse_ratio    = 6.0;
        fine_ratio      = 2.1;
        ack_delay       = 4;
        release_hold    = 0;
        never_ack       = 1'b0;
        never_release   = 1'b0;
        insertion       = 0.0;
        resolve_min     = 1.5;
        resolve_max     = 1.9;
        dip_code        = -1;
        dip_db          = 0.0;
    endtask

    // Gain of a state, from the share of CG width that reaches each load
    function automatic real stage_db(input int code, input real ratio);
        return 20.0 * $log10((1.0 + code * (ratio - 1.0) / 31.0) / ratio);
    endfunction

    // A dip at one stage-1 code models a carry glitch
    function automatic real gain_db(input int c1, input int c2);
        return gain_max_db + stage_db(c1, coarse_ratio) + stage_db(c2, fine_ratio)
               - (c1 == dip_code ? dip_db : 0.0);
    endfunction

    function automatic bit ideal_above(input int level, input int c1, input int c2, input int tap);
        return pilot_start_dbm + 4.0 * level + gain_db(c1, c2) > tap0_dbm - 0.5 * tap;
    endfunction

    // Pilot source with a four-phase handshake
    typedef enum { P_IDLE, P_SETTLE, P_HOLD, P_RELEASE } pilot_state_t;

    pilot_state_t pilot_state = P_IDLE;
    int  level = 0;
    bit  pilot_on = 1'b0;
    bit  up_seen = 1'b0;
    int  pilot_count = 0;
    int  raises_seen = 0;
    int  protocol_errors = 0;

    always @(posedge clk) begin
        up_seen <= pilot_up;
        if (!pilot_en) begin
            pilot_on    <= 1'b0;
            level       <= 0;
            pilot_state <= P_IDLE;
            pilot_ack   <= #1.1 1'b0;
        end else begin
            pilot_on <= 1'b1;
            case (pilot_state)
                P_IDLE:
                    if (pilot_up && !up_seen) begin
                        if (pilot_ack)
                            protocol_errors++;
                        level       <= level + 1;
                        raises_seen++;
                        pilot_count <= 1;
                        pilot_state <= P_SETTLE;
                    end
                P_SETTLE: begin
                    pilot_count <= pilot_count + 1;
                    if (!pilot_up)
                        protocol_errors++;
                    if (pilot_count >= ack_delay && !never_ack) begin
                        pilot_ack   <= #1.1 1'b1;
                        pilot_state <= P_HOLD;
                    end
                end
                P_HOLD:
                    if (!pilot_up) begin
                        pilot_count <= 0;
                        pilot_state <= P_RELEASE;
                    end
                P_RELEASE: begin
                    pilot_count <= pilot_count + 1;
                    if (pilot_up && !up_seen)
                        protocol_errors++;
                    if (pilot_count >= release_hold && !never_release) begin
                        pilot_ack   <= #1.1 1'b0;
                        pilot_state <= P_IDLE;
                    end
                end
            endcase
        end
    end

    // Ideal comparator, deciding on every rising edge of its clock
    int edges = 0;
    int last_change = 0;
    int tap_errors = 0;

    always @(code1 or code2 or tap_sel or level or pilot_on)
        last_change = edges;

    function automatic int tap_index(input logic [7:0] onehot);
        for (int k = 0; k < 8; k++)
            if (onehot == 8'(1 << k))
                return k;
        return -1;
    endfunction

    always @(posedge comparator_clk) begin : comparator
        int  tap;
        bit  decision;
        real resolve;
        edges = edges + 1;
        tap = tap_index(tap_sel);
        if (tap < 0) begin
            tap_errors++;
            tap = 0;
        end
        decision = pilot_on && ideal_above(level, code1, code2, tap);

        // Invert decisions taken less than two edges after a change, so that
        // a search judging a state with less than 8 ns of settling stores the
        // wrong states.
        if (edges - last_change < 2)
            decision = !decision;

        // Resolve late in the high phase, so that a design reading above on a
        // rising edge reads the comparison of the edge before.
        resolve = resolve_min + (resolve_max - resolve_min) * ($urandom % 101) / 100.0;
        above <= #(resolve) decision;
    end

    // Unknown outputs, sampled on both edges once reset has been applied
    bit watching = 1'b0;

    wire [22:0] outputs = {code1, code2, tap_sel, pilot_en, pilot_up, cal_done, cal_fail};

    function automatic bit outputs_known();
        return (^outputs) !== 1'bx;
    endfunction

    always @(clk)
        if (watching && !outputs_known()) begin
            reset_unknown++;
            if (reset_unknown <= 5)
                $display("  FAIL at %0t ns: unknown output", $realtime);
        end

    // Applied states, each held for at least one slot
    logic [17:0] held_state;
    int  held_clocks;
    bit  hold_armed = 1'b0;
    int  short_holds;

    always @(negedge clk)
        if (!rst_n || cal_done || cal_fail) begin
            hold_armed = 1'b0;
        end else if (!hold_armed || {code1, code2, tap_sel} !== held_state) begin
            if (hold_armed && held_clocks < 2) begin
                short_holds++;
                if (short_holds <= 5)
                    $display("  state (%0d, %0d, %b) held %0d clock(s) before %0t ns",
                             held_state[17:13], held_state[12:8], held_state[7:0],
                             held_clocks, $realtime);
            end
            hold_armed  = 1'b1;
            held_state  = {code1, code2, tap_sel};
            held_clocks = 1;
        end else begin
            held_clocks++;
        end

    // Entry 0 from the end of the level set to its table write
    int entry0_clocks;
    int entry0_timer;
    int entry0_codes [64];
    int entry0_count;

    always @(negedge clk)
        if (!rst_n) begin
            entry0_clocks = -1;
            entry0_timer  = -1;
            entry0_count  = 0;
        end else if (dut.leveled === 1'b1 && entry0_clocks < 0) begin
            if (entry0_timer < 0) begin
                entry0_timer    = 0;
                entry0_codes[0] = code1;
                entry0_count    = 1;
            end else begin
                entry0_timer++;
                if (code1 != entry0_codes[entry0_count - 1] && entry0_count < 64) begin
                    entry0_codes[entry0_count] = code1;
                    entry0_count++;
                end
            end
            if (dut.entry_write === 1'b1)
                entry0_clocks = entry0_timer;
        end

    // Clocks of each later entry, from the last write or the last raise
    int entry_clocks [32];
    int entry_timer = 0;
    bit up_was = 1'b0;

    always @(negedge clk) begin
        entry_timer++;
        if (up_was && !pilot_up)
            entry_timer = 0;
        up_was = pilot_up;
        if (dut.entry_write === 1'b1) begin
            entry_clocks[dut.target] = entry_timer;
            entry_timer = 0;
        end
    end

    // Table writes seen inside the DUT
    logic [9:0] written [32];
    int writes;
    int write_order_errors;

    always @(posedge clk)
        if (dut.entry_write === 1'b1) begin
            if (dut.target != 5'(writes))
                write_order_errors++;
            written[dut.target] = {code1, code2};
            writes++;
        end

    // Reference search with the same ideal comparator
    logic [9:0] expected [32];
    bit         expect_fail;
    int         expect_raises;

    // Comparisons of entry 0, and of a single-step walk for comparison
    int stride_codes [32];
    int stride_probes;
    int climb_probes;
    int fine_probes;
    int single_probes;
    int single_code1;
    int expect_entry0_clocks;
    int expect_clocks [32];

    task automatic run_model;
        int  c1, c2, raises, lvl;
        bit  stop;
        c1 = 31;
        c2 = 31;
        raises = 0;
        expect_fail = 1'b0;
        stride_probes = 0;
        climb_probes = 0;
        fine_probes = 0;
        single_probes = 0;
        expect_entry0_clocks = -1;
        for (int k = 0; k < 32; k++)
            expected[k] = 'x;

        // Level set
        forever begin
            if (ideal_above(raises, 31, 31, 0)) begin
                if (raises == 0)
                    expect_fail = 1'b1;
                break;
            end
            if (raises == 6) begin
                expect_fail = 1'b1;
                break;
            end
            raises++;
        end
        expect_raises = raises;
        if (expect_fail)
            return;

        // Single-step stage 1 of entry 0, counted only
        lvl = raises;
        single_code1 = 31;
        forever begin
            single_probes++;
            if (!ideal_above(lvl, single_code1, 31, 0)) begin
                if (single_code1 < 31)
                    single_code1++;
                break;
            end
            if (single_code1 == 0)
                break;
            single_code1--;
        end

        // Targets
        for (int k = 0; k < 32; k++) begin
            if (k > 0 && k % 8 == 0) begin
                lvl++;
                expect_raises++;
            end
            c2 = 31;
            if (k == 0) begin
                // Stride down by four, then climb back in single steps
                forever begin
                    stride_codes[stride_probes] = c1;
                    stride_probes++;
                    if (ideal_above(lvl, c1, c2, 0)) begin
                        if (c1 == 0)
                            break;
                        c1 = c1 >= 4 ? c1 - 4 : 0;
                    end else begin
                        if (c1 == 31)
                            break;
                        forever begin
                            c1++;
                            climb_probes++;
                            if (ideal_above(lvl, c1, c2, 0) || c1 == 31)
                                break;
                        end
                        break;
                    end
                end
            end else begin
                expect_clocks[k] = k % 8 == 0 ? 0 : 2;
                forever begin
                    expect_clocks[k] += 2;
                    if (!ideal_above(lvl, c1, c2, k % 8)) begin
                        if (c1 < 31)
                            c1++;
                        break;
                    end
                    if (c1 == 0)
                        break;
                    c1--;
                end
            end
            stop = 1'b0;
            forever begin
                if (k == 0)
                    fine_probes++;
                else
                    expect_clocks[k] += 2;
                if (!ideal_above(lvl, c1, c2, k % 8)) begin
                    expected[k] = {5'(c1), 5'(c2)};
                    break;
                end
                if (c2 == 0) begin
                    expect_fail = 1'b1;
                    stop = 1'b1;
                    break;
                end
                c2--;
            end
            if (stop)
                return;

            // Each walk takes one slot more than its comparisons, because
            // its first decision judged the state before it.
            if (k == 0) begin
                expect_entry0_clocks = 2 * (stride_probes + 1 + fine_probes + 1);
                if (climb_probes > 0)
                    expect_entry0_clocks += 2 * (climb_probes + 1);
            end else begin
                expect_clocks[k] += 4;
            end
        end
    endtask

    // Reset and run one calibration
    int wait_clocks;

    task automatic apply_reset;
        @(negedge clk);
        rst_n = 1'b0;
        #1;
        watching = 1'b1;
        check(outputs_known(), "outputs known 1 ns into reset");
        check(code1 == 5'd31 && code2 == 5'd31 && tap_sel == 8'd1, "reset codes and tap");
        check(!pilot_en && !pilot_up && !cal_done && !cal_fail, "reset flags low");
        repeat (3) @(negedge clk);
        writes = 0;
        write_order_errors = 0;
        raises_seen = 0;
        protocol_errors = 0;
        tap_errors = 0;
        short_holds = 0;
        rst_n = 1'b1;
    endtask

    task automatic start_case(input string name);
        case_failed = 0;
        $display("case %s", name);
    endtask

    task automatic end_case(input string name);
        if (case_failed == 0)
            $display("  ok");
        else
            $display("  %0d check(s) failed in %s", case_failed, name);
    endtask

    task automatic calibrate;
        int clocks;
        run_model();
        apply_reset();

        // Count the start-up wait
        wait_clocks = 0;
        while (!pilot_en && wait_clocks < 1000) begin
            @(posedge clk);
            #0.1;
            wait_clocks++;
            if (!pilot_en)
                check(!pilot_up && code1 == 5'd31 && code2 == 5'd31 && tap_sel == 8'd1,
                      "quiet outputs during the wait");
        end

        // Run to the end
        clocks = 0;
        while (!cal_done && !cal_fail && clocks < CASE_CLOCKS) begin
            @(posedge clk);
            clocks++;
        end
        check(cal_done || cal_fail, $sformatf("finished within %0d clocks", CASE_CLOCKS));
        repeat (4) @(posedge clk);
        #0.1;
    endtask

    task automatic check_success;
        check(cal_done && !cal_fail, "cal_done set, cal_fail low");
        check(!expect_fail, "model expects success");
        check(!pilot_en && !pilot_up, "pilot released after cal_done");
        check(raises_seen == expect_raises,
              $sformatf("pilot raised %0d times, expected %0d", raises_seen, expect_raises));
        check(protocol_errors == 0, $sformatf("%0d handshake violations", protocol_errors));
        check(tap_errors == 0, $sformatf("%0d clocks with tap_sel not one-hot", tap_errors));
        check(writes == 32 && write_order_errors == 0,
              $sformatf("%0d table writes, %0d out of order", writes, write_order_errors));
        for (int k = 0; k < 32; k++)
            check(written[k] === expected[k],
                  $sformatf("entry %0d is (%0d, %0d), model (%0d, %0d)", k,
                            written[k][9:5], written[k][4:0], expected[k][9:5], expected[k][4:0]));
        check_slots();
        check_entry0();
        for (int k = 1; k < 32; k++)
            check(entry_clocks[k] == expect_clocks[k],
                  $sformatf("entry %0d took %0d clocks, model %0d", k, entry_clocks[k],
                            expect_clocks[k]));
    endtask

    task automatic check_slots;
        check(short_holds == 0, $sformatf("%0d state(s) held less than two clocks", short_holds));
    endtask

    // Entry 0 strides as the model does and in the model's number of slots
    task automatic check_entry0;
        bit strides;
        check(entry0_clocks == expect_entry0_clocks,
              $sformatf("entry 0 written %0d clocks after the level set, model %0d",
                        entry0_clocks, expect_entry0_clocks));
        strides = entry0_count >= stride_probes;
        for (int k = 0; k < stride_probes && strides; k++)
            strides = entry0_codes[k] == stride_codes[k];
        check(strides, "entry 0 applies the model's stride codes in order");
        for (int k = 1; k < stride_probes && k < entry0_count; k++)
            check(entry0_codes[k] == (entry0_codes[k - 1] >= 4 ? entry0_codes[k - 1] - 4 : 0),
                  $sformatf("stride step %0d goes from %0d to %0d", k,
                            entry0_codes[k - 1], entry0_codes[k]));
        $display("  entry 0: %0d stride and %0d climb comparisons, %0d single-step, %0d clocks",
                 stride_probes, climb_probes, single_probes, entry0_clocks);
    endtask

    // Each stored state lies below its tap, and one fine step up lies above
    task automatic check_ladder;
        int lvl, c1, c2;
        lvl = expect_raises - 3;
        for (int k = 0; k < 32; k++) begin
            c1 = written[k][9:5];
            c2 = written[k][4:0];
            check(!ideal_above(lvl + k / 8, c1, c2, k % 8), $sformatf("entry %0d below its tap", k));
            if (c2 < 31)
                check(ideal_above(lvl + k / 8, c1, c2 + 1, k % 8),
                      $sformatf("entry %0d one step above its tap", k));
        end
    endtask

    task automatic check_failure(input string why, input bit modelled = 1'b1);
        check(cal_fail && !cal_done, {"cal_fail set: ", why});
        if (modelled)
            check(expect_fail, "model expects failure");
        check(!pilot_en && !pilot_up, "pilot released on cal_fail");
        check_slots();
        repeat (600) @(posedge clk);
        #0.1;
        check(cal_fail && !cal_done && !pilot_en && !pilot_up, "cal_fail held");
    endtask

    task automatic check_read_out;
        for (int k = 0; k < 32; k++) begin
            gain_sel = 5'(k);
            repeat (2) @(posedge clk);
            #0.1;
            check({code1, code2} === expected[k], $sformatf("gain_sel %0d reads its entry", k));
        end
        for (int k = 31; k >= 0; k--) begin
            gain_sel = 5'(k);
            repeat (2) @(posedge clk);
            #0.1;
            check({code1, code2} === expected[k], $sformatf("gain_sel %0d reads its entry", k));
        end
        gain_sel = 5'd0;
    endtask

    // Time-out of each handshake phase
    task automatic check_time_out(input bit after_fall);
        int clocks;
        int expected;
        run_model();
        apply_reset();
        wait (pilot_up === 1'b1);
        if (after_fall)
            wait (pilot_up === 1'b0);
        @(posedge clk);
        clocks = 1;
        while (!cal_fail && clocks < 400) begin
            @(posedge clk);
            #0.1;
            clocks++;
        end
        check(cal_fail, "cal_fail after a missing acknowledge");
        // S_UP and S_REQUEST give up after 256 clocks, and cal_fail follows a
        // clock later. A release is awaited only when the next raise is due,
        // after the skipped and the deciding slot of the level set (4 clocks).
        expected = after_fall ? 256 + 4 + 1 : 256 + 1;
        check(clocks == expected,
              $sformatf("time-out after %0d clocks, expected %0d", clocks, expected));
        check(!pilot_en && !pilot_up && !cal_done, "pilot released on time-out");
    endtask

    // Cases
    initial begin
        $timeformat(-9, 1, "", 0);
        defaults();
        repeat (2) @(posedge clk);

        start_case("normal run");
        calibrate();
        check(wait_clocks == 256 + RESET_SYNC,
              $sformatf("pilot_en after %0d clocks, expected %0d", wait_clocks, 256 + RESET_SYNC));
        check_success();
        check_ladder();
        check(expected[0][9:5] == 5'd26, "model stores entry 0 inside a stride (code1 26)");
        check(stride_probes + climb_probes < single_probes,
              $sformatf("entry 0 stage 1 takes %0d comparisons, single steps %0d",
                        stride_probes + climb_probes, single_probes));
        end_case("normal run");

        start_case("gain_sel read-out");
        check_read_out();
        end_case("gain_sel read-out");

        start_case("new reset repeats calibration");
        tap0_dbm = -26.1;
        calibrate();
        check_success();
        check_ladder();
        end_case("new reset repeats calibration");

        start_case("reset during the search");
        defaults();
        run_model();
        apply_reset();
        wait (writes == 10);
        @(negedge clk);
        rst_n = 1'b0;
        #0.5;
        check(code1 == 5'd31 && code2 == 5'd31 && tap_sel == 8'd1 &&
              !pilot_en && !pilot_up && !cal_done && !cal_fail, "outputs reset at once");
        calibrate();
        check_success();
        end_case("reset during the search");

        start_case("lowest code above the tap on a stride code");
        defaults();
        tap0_dbm = -25.1;
        calibrate();
        check(expected[0][9:5] == 5'd27, "model stores entry 0 at code1 27");
        check_success();
        check_ladder();
        end_case("lowest code above the tap on a stride code");

        start_case("stage-1 dip stepped over by the stride");
        defaults();
        tap0_dbm = -26.55;
        dip_code = 25;
        dip_db   = 2.0;
        calibrate();
        check(expected[0][9:5] == 5'd22 && single_code1 == 26,
              $sformatf("model strides to code1 %0d, single steps stop at %0d",
                        expected[0][9:5], single_code1));
        check_success();
        check_ladder();
        end_case("stage-1 dip stepped over by the stride");

        start_case("stage 1 still above at code 0");
        defaults();
        tap0_dbm     = -27.2;
        coarse_ratio = 1.3;
        fine_ratio   = 8.0;
        calibrate();
        check(expected[0][9:5] == 5'd0 && climb_probes == 0, "model ends the stride at code1 0");
        check(entry0_clocks < 2 * (single_probes + 1 + fine_probes + 1),
              $sformatf("entry 0 takes %0d clocks, a single-step walk %0d", entry0_clocks,
                        2 * (single_probes + 1 + fine_probes + 1)));
        check_success();
        check_ladder();
        end_case("stage 1 still above at code 0");

        start_case("decision resolving early");
        defaults();
        resolve_min = 0.2;
        resolve_max = 0.2;
        calibrate();
        check_success();
        end_case("decision resolving early");

        start_case("decision inside the clock insertion delay");
        defaults();
        insertion   = 0.5;
        resolve_min = 0.2;
        resolve_max = 0.2;
        calibrate();
        check_success();
        end_case("decision inside the clock insertion delay");

        start_case("above already at the start level");
        defaults();
        tap0_dbm = -45.0;
        calibrate();
        check(raises_seen == 0, "no raise requested");
        check_failure("above at the start level");
        end_case("above already at the start level");

        start_case("six raises needed");
        defaults();
        tap0_dbm = -17.3;
        calibrate();
        check(expect_raises == 6 + 3, "model needs six raises");
        check_success();
        end_case("six raises needed");

        start_case("seven raises needed");
        defaults();
        tap0_dbm = -13.3;
        calibrate();
        check(raises_seen == 6, $sformatf("%0d raises before cal_fail, expected 6", raises_seen));
        check_failure("seven raises needed");
        end_case("seven raises needed");

        start_case("no acknowledge");
        defaults();
        never_ack = 1'b1;
        check_time_out(1'b0);
        check_failure("no acknowledge", 1'b0);
        end_case("no acknowledge");

        start_case("acknowledge never released");
        defaults();
        never_release = 1'b1;
        check_time_out(1'b1);
        check_failure("acknowledge never released", 1'b0);
        end_case("acknowledge never released");

        start_case("acknowledge held 10 clocks after pilot_up falls");
        defaults();
        release_hold = 10;
        calibrate();
        check_success();
        end_case("acknowledge held 10 clocks after pilot_up falls");

        start_case("slow acknowledge");
        defaults();
        ack_delay = 200;
        calibrate();
        check_success();
        end_case("slow acknowledge");

        start_case("fine stage too short");
        defaults();
        fine_ratio = 1.035;
        calibrate();
        check_failure("code2 reached 0 above the tap");
        end_case("fine stage too short");

        start_case("reset state");
        defaults();
        apply_reset();
        repeat (100) @(posedge clk);
        end_case("reset state");

        check(reset_unknown == 0, $sformatf("%0d unknown output samples", reset_unknown));
        $display("failures = %0d", failed);
        $display("reset_unknown = %0d", reset_unknown);
        $display("%0d passed, %0d failed", passed, failed);
        if (failed != 0)
            $fatal(1, "cal_ctrl testbench failed");
        $finish(0);
    end

    // Stop a hung bench
    initial begin
        #(PERIOD * 400000);
        $display("FAIL: testbench hung");
        $display("%0d passed, %0d failed", passed, failed + 1);
        $fatal(1, "cal_ctrl testbench hung");
    end

endmodule
