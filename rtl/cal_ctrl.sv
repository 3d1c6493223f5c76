// omesteer gain calibration

`timescale 1ns/1ps

module cal_ctrl (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       above,
    input  logic       pilot_ack,
    input  logic [4:0] gain_sel,
    output logic [4:0] code1,
    output logic [4:0] code2,
    output logic [7:0] tap_sel,
    output logic       pilot_en,
    output logic       pilot_up,
    output logic       cal_done,
    output logic       cal_fail
);

    localparam int WAIT_CLOCKS  = 256;
    localparam int ACK_TIMEOUT  = 256;
    localparam int MAX_RAISES   = 6;
    localparam int PILOT_SETTLE = 8;

    typedef enum logic [3:0] {
        S_WAIT,
        S_ON,
        S_LEVEL,
        S_STRIDE,
        S_CLIMB,
        S_COARSE,
        S_FINE,
        S_STORE,
        S_UP,
        S_REQUEST,
        S_DONE,
        S_FAIL
    } state_t;

    // Keep the binary state code, which takes four flip-flops instead of twelve
    (* fsm_encoding = "none" *)
    state_t      state;
    logic [1:0]  reset_sync;
    logic [1:0]  ack_sync;
    logic [7:0]  timer;
    logic        slot;
    logic        decision;
    logic        valid;
    logic [4:0]  judged;
    logic [2:0]  raises;
    logic        leveled;
    logic [4:0]  target;
    logic        entry_write;
    logic [31:0][9:0] table_mem;

    wire reset_n  = reset_sync[1];
    wire ack_seen = ack_sync[1];

    // A slot is two clocks, and codes and tap change as it starts. The
    // comparison made at a slot's first edge judges the state of the slot
    // before (judged), so each walk applies its next step before that
    // decision arrives and takes its result from judged. The first slot end
    // of a phase judged the state before the phase and is skipped (valid low).
    wire slot_end = slot;

    function automatic logic [4:0] lower(input logic [4:0] code, input logic [4:0] step);
        lower = (code >= step) ? code - step : 5'd0;
    endfunction

    function automatic logic [4:0] higher(input logic [4:0] code);
        higher = (code == 5'd31) ? code : code + 5'd1;
    endfunction

    // Release reset synchronously
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)
            reset_sync <= 2'b00;
        else
            reset_sync <= {reset_sync[0], 1'b1};

    // Synchronise the acknowledge
    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n)
            ack_sync <= 2'b00;
        else
            ack_sync <= {ack_sync[0], pilot_ack};

    // Capture the comparator in the first clock of a slot
    // The comparator is in reset while clk is low and its latch holds a
    // resolved decision, so the falling edge keeps a late decision out of
    // the state register.
    always_ff @(negedge clk or negedge reset_n)
        if (!reset_n)
            decision <= 1'b0;
        else if (!slot)
            decision <= above;

    // Store the found state
    // Each entry has its own clock gate, so its flip-flops see one clock edge
    // a calibration. Their reset is only there because the kit's flip-flops
    // all have one: no entry is read before it is written.
    for (genvar k = 0; k < 32; k++) begin : entry
        logic       entry_clk;
        logic [9:0] stored;

        cal_clock_gate gate (
            .clk       (clk),
            .enable    (entry_write && target == 5'(k)),
            .gated_clk (entry_clk)
        );

        always_ff @(posedge entry_clk or negedge reset_n)
            if (!reset_n)
                stored <= '0;
            else
                stored <= {code1, code2};

        assign table_mem[k] = stored;
    end

    wire [9:0] selected = table_mem[gain_sel];

    // Step the slot, restarting it when the pilot has settled
    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n)
            slot <= 1'b0;
        else if ((state == S_ON && timer == 8'(PILOT_SETTLE - 1)) || (state == S_UP && ack_seen))
            slot <= 1'b0;
        else
            slot <= !slot;

    // Count the wait, the pilot's settling and the handshake time-outs
    // The count is used only in these states, so it rests at zero elsewhere
    // and is ready for each of them.
    wire counting = state == S_WAIT || state == S_ON || state == S_REQUEST || state == S_UP;
    wire timer_restart = (state == S_WAIT && timer == 8'(WAIT_CLOCKS - 1)) || (state == S_REQUEST && !ack_seen);
    logic timer_clk;

    cal_clock_gate timer_gate (
        .clk       (clk),
        .enable    (counting || timer != 8'd0),
        .gated_clk (timer_clk)
    );

    always_ff @(posedge timer_clk or negedge reset_n)
        if (!reset_n)
            timer <= '0;
        else if (!counting || timer_restart)
            timer <= '0;
        else
            timer <= timer + 8'd1;

    // Clock the search only when a register of it can change
    // Walks act only at a slot's end, the write strobe falls a clock after it
    // rises, and the wait ends on its last count. Every other state acts on
    // each clock.
    wire walking = state == S_LEVEL || state == S_STRIDE || state == S_CLIMB
                   || state == S_COARSE || state == S_FINE || state == S_STORE;
    wire search_step = slot || entry_write
                       || (state == S_WAIT ? timer == 8'(WAIT_CLOCKS - 1) : !walking);
    logic search_clk;

    cal_clock_gate search_gate (
        .clk       (clk),
        .enable    (search_step),
        .gated_clk (search_clk)
    );

    // Search sequence
    always_ff @(posedge search_clk or negedge reset_n) begin
        if (!reset_n) begin
            state       <= S_WAIT;
            valid       <= 1'b0;
            judged      <= 5'd31;
            raises      <= '0;
            leveled     <= 1'b0;
            target      <= '0;
            entry_write <= 1'b0;
            code1       <= 5'd31;
            code2       <= 5'd31;
            tap_sel     <= 8'd1;
            pilot_en    <= 1'b0;
            pilot_up    <= 1'b0;
            cal_done    <= 1'b0;
            cal_fail    <= 1'b0;
        end else begin
            entry_write <= 1'b0;

            case (state)
                // Let the bias settle before the pilot comes on
                S_WAIT:
                    if (timer == 8'(WAIT_CLOCKS - 1)) begin
                        pilot_en <= 1'b1;
                        state    <= S_ON;
                    end

                // Give the pilot and detector the settling time of a raise
                S_ON:
                    if (timer == 8'(PILOT_SETTLE - 1)) begin
                        valid <= 1'b0;
                        state <= S_LEVEL;
                    end

                // Raise the pilot until tap 0 trips at full gain
                S_LEVEL:
                    if (slot_end && !valid) begin
                        valid <= 1'b1;
                    end else if (slot_end) begin
                        if (decision) begin
                            if (raises == 3'd0) begin
                                state <= S_FAIL;
                            end else begin
                                leveled <= 1'b1;
                                valid   <= 1'b0;
                                state   <= S_STRIDE;
                            end
                        end else if (raises == 3'(MAX_RAISES)) begin
                            state <= S_FAIL;
                        end else begin
                            raises <= raises + 3'd1;
                            state  <= S_REQUEST;
                        end
                    end

                // Stride stage 1 down four codes at a time for entry 0
                S_STRIDE:
                    if (slot_end) begin
                        judged <= code1;
                        valid  <= 1'b1;
                        if (valid && decision && judged == 5'd0) begin
                            code1 <= 5'd0;
                            valid <= 1'b0;
                            state <= S_FINE;
                        end else if (valid && !decision && judged == 5'd31) begin
                            code1 <= 5'd31;
                            valid <= 1'b0;
                            state <= S_FINE;
                        end else if (valid && !decision) begin
                            code1 <= judged + 5'd1;
                            valid <= 1'b0;
                            state <= S_CLIMB;
                        end else begin
                            code1 <= lower(code1, 5'd4);
                        end
                    end

                // Walk stage 1 back up to the lowest code above the tap
                S_CLIMB:
                    if (slot_end) begin
                        judged <= code1;
                        valid  <= 1'b1;
                        if (valid && (decision || judged == 5'd31)) begin
                            code1 <= judged;
                            valid <= 1'b0;
                            state <= S_FINE;
                        end else begin
                            code1 <= higher(code1);
                        end
                    end

                // Walk stage 1 down past the tap, then back one step
                S_COARSE:
                    if (slot_end) begin
                        judged <= code1;
                        valid  <= 1'b1;
                        if (valid && !decision) begin
                            code1 <= higher(judged);
                            valid <= 1'b0;
                            state <= S_FINE;
                        end else if (valid && judged == 5'd0) begin
                            code1 <= 5'd0;
                            valid <= 1'b0;
                            state <= S_FINE;
                        end else begin
                            code1 <= lower(code1, 5'd1);
                        end
                    end

                // Walk stage 2 down from 31 until below the tap
                S_FINE:
                    if (slot_end) begin
                        judged <= code2;
                        valid  <= 1'b1;
                        if (valid && !decision) begin
                            code2       <= judged;
                            entry_write <= 1'b1;
                            state       <= S_STORE;
                        end else if (valid && judged == 5'd0) begin
                            state <= S_FAIL;
                        end else begin
                            code2 <= lower(code2, 5'd1);
                        end
                    end

                // Hold the stored state for a slot, then move to the next target
                S_STORE:
                    if (slot_end) begin
                        if (target == 5'd31) begin
                            cal_done <= 1'b1;
                            pilot_en <= 1'b0;
                            state    <= S_DONE;
                        end else begin
                            target  <= target + 5'd1;
                            code2   <= 5'd31;
                            tap_sel <= {tap_sel[6:0], tap_sel[7]};
                            valid   <= 1'b0;
                            if (target[2:0] == 3'd7)
                                state <= S_REQUEST;
                            else
                                state <= S_COARSE;
                        end
                    end

                // Wait until the last acknowledge has fallen, then ask for 4 dB more
                S_REQUEST:
                    if (!ack_seen) begin
                        pilot_up <= 1'b1;
                        state    <= S_UP;
                    end else if (timer == 8'(ACK_TIMEOUT - 1)) begin
                        state <= S_FAIL;
                    end

                // The pilot has settled once acknowledged, so the next slot starts
                // at once and the acknowledge falls while the detector settles.
                S_UP:
                    if (ack_seen) begin
                        pilot_up <= 1'b0;
                        valid    <= 1'b0;
                        if (leveled)
                            state <= S_COARSE;
                        else
                            state <= S_LEVEL;
                    end else if (timer == 8'(ACK_TIMEOUT - 1)) begin
                        state <= S_FAIL;
                    end

                // Show the selected table entry
                S_DONE: begin
                    code1 <= selected[9:5];
                    code2 <= selected[4:0];
                end

                S_FAIL: begin
                    cal_fail <= 1'b1;
                    pilot_en <= 1'b0;
                    pilot_up <= 1'b0;
                end

                default:
                    state <= S_FAIL;
            endcase
        end
    end

endmodule
