// ==============================================================================
// lock_detector.sv   lock and loss of lock from sign and divq
// ==============================================================================
`timescale 1ns/1ps

module lock_detector (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       run,
    input  logic       pause = 1'b0,
    input  logic       sign,
    input  logic       divq,
    input  logic [7:0] sign_window,
    input  logic [7:0] changes,
    input  logic [7:0] count_window,
    input  logic       check = 1'b0,
    input  logic       hold = 1'b0,
    input  logic       railed = 1'b0,
    input  logic [8:0] dac = 9'd0,
    output logic       locked,
    output logic       walking,
    output logic       rail_lock,
    output logic       displaced,
    output logic       fast
);

    localparam logic [6:0] STUCK_LENGTH  = 7'd64;
    localparam logic [7:0] LOSS_EDGES    = 8'd32;
    localparam logic [6:0] STEADY_LENGTH = 7'd64;
    localparam logic [9:0] STEADY_SPAN   = 10'd4;

    // ------------------------------------------------------------------------
    // divq synchroniser
    // ------------------------------------------------------------------------
    logic [2:0] divq_sync;
    logic       divq_edge;

    assign divq_edge = divq_sync[1] ^ divq_sync[2];

    // An edge of divq is counted two updates after the period in which it
    // happened. The first three updates after injection starts are held off,
    // two for the edges of the divider before its reset and one for the
    // period of the resetting injection itself. The windows then start with
    // the first terminal count, whichever phase divq was reset to.
    logic [1:0] holdoff;
    logic       counting;

    assign counting = run && holdoff == 2'd0;

    // ------------------------------------------------------------------------
    // Capture
    // ------------------------------------------------------------------------
    // While the ring is captured its terminal count comes at a fixed time
    // after the reference edge, and divq toggles at every second one, so divq
    // sampled at the rising edge of ref_in changes exactly every second
    // period. A ring outside capture moves its terminal count against the
    // reference and breaks that pattern once the toggle crosses the rising
    // edge. The update edge is not used, because on transistors divq toggles
    // 12.1 to 13.3 ns after the reference edge at ss, across the update.
    // divq_rise has half a period to settle before its own synchroniser. Two
    // toggles in a row mean the terminal count came early, so the ring runs
    // fast (fast), and two periods without one that it runs slow.
    //
    // The rising-edge samples run half a period ahead of the edge count, so
    // the first counted toggle is that of the resetting injection, which the
    // divider reset may or may not give. It is skipped (toggle_armed), and
    // the parity is judged from the third counted period on. Judged from the
    // second, a reset that left divq at its level restarted the loop as slow.
    logic       divq_rise;
    logic [2:0] rise_sync;
    logic       toggle;
    logic       last_toggle;
    logic       toggle_valid;
    logic       toggle_armed;
    logic       misplaced;
    logic       placed;
    logic       placed_next;

    assign toggle      = rise_sync[1] ^ rise_sync[2];
    assign misplaced   = counting && toggle_valid && toggle == last_toggle;
    assign placed_next = placed && !misplaced;

    // ------------------------------------------------------------------------
    // Sign history
    // ------------------------------------------------------------------------
    // A paused update (the decision after a skipped injection) is left out
    // of the sign history and the sign window. The edge count and the
    // capture check still see every update, because the ring keeps its
    // terminal count through a skip to within its drift of two periods.
    logic       last_sign;
    logic       last_valid;
    logic       changed;
    logic [6:0] run_length;
    logic [6:0] run_next;
    logic       signing;

    assign signing = counting && !pause;
    assign changed = last_valid && !pause && sign != last_sign;

    always_comb begin
        if (pause)
            run_next = run_length;
        else if (!last_valid || changed)
            run_next = 7'd1;
        else if (run_length >= STUCK_LENGTH)
            run_next = STUCK_LENGTH;
        else
            run_next = run_length + 7'd1;
    end

    // ------------------------------------------------------------------------
    // Lock windows
    // ------------------------------------------------------------------------
    // The sign changes and the divq edges are judged over windows of their
    // own length, each restarting at its end. A window's verdict holds until
    // that window ends again, and lock is declared at the end of a window
    // when the verdicts of both are good, so with unequal lengths the lock
    // comes at the end of the longer one at the earliest.
    logic [7:0] sign_cycle;
    logic [7:0] change_count;
    logic [8:0] sign_cycle_next;
    logic [8:0] changes_next;
    logic       sign_end;
    logic       sign_good;
    logic       sign_verdict;

    assign sign_cycle_next = sign_cycle + 9'd1;
    assign changes_next    = change_count + 9'(changed);
    assign sign_end        = signing && sign_cycle_next == {1'b0, sign_window};
    assign sign_verdict    = sign_end ? changes_next >= {1'b0, changes} : sign_good;

    logic [7:0] count_cycle;
    logic [7:0] edge_count;
    logic [8:0] count_cycle_next;
    logic [8:0] edges_next;
    logic       count_end;
    logic       count_good;
    logic       count_verdict;

    assign count_cycle_next = count_cycle + 9'd1;
    assign edges_next       = edge_count + 9'(divq_edge);
    assign count_end        = counting && count_cycle_next == {1'b0, count_window};
    assign count_verdict    = placed_next
                           && (count_end ? edges_next == {2'b00, count_window[7:1]} : count_good);

    logic lock_found;
    logic stage_ok;

    assign lock_found = (sign_end || count_end) && sign_verdict && count_verdict;
    assign stage_ok   = sign_verdict && count_verdict;

    // ------------------------------------------------------------------------
    // Code steadiness
    // ------------------------------------------------------------------------
    // steady means that the last 64 codes, this update's included, span at
    // most 4 LSB. A code outside the span restarts the count from itself,
    // which can only make steady come late, never early.
    logic [8:0] code_low;
    logic [8:0] code_high;
    logic [8:0] low_next;
    logic [8:0] high_next;
    logic [6:0] steady_count;
    logic [6:0] steady_next;
    logic       spread;
    logic       steady;

    assign low_next    = dac < code_low ? dac : code_low;
    assign high_next   = dac > code_high ? dac : code_high;
    assign spread      = steady_count == 7'd0
                      || {1'b0, high_next} - {1'b0, low_next} > STEADY_SPAN;
    assign steady_next = spread                         ? 7'd1
                       : steady_count == STEADY_LENGTH ? STEADY_LENGTH
                       :                                 steady_count + 7'd1;
    assign steady      = steady_next == STEADY_LENGTH;

    // ------------------------------------------------------------------------
    // Second stage
    // ------------------------------------------------------------------------
    // With check set, the first stage's verdicts start the walk (walking)
    // instead of raising locked. The walk ends, and locked rises, at a
    // reading after a skip (pause) whose sign differs from the reading
    // before, from the second such change on, while the first stage still
    // holds and the code is steady. A trim that can't move (hold) waives the
    // readings, and one held at a rail (railed) raises locked with rail_lock,
    // which fails the calibration. A first-stage verdict that turns bad ends
    // the walk without lock.
    logic       read_last;
    logic       read_valid;
    logic [1:0] read_changes;
    logic       read_changed;
    logic [1:0] read_changes_next;
    logic       walk_end;

    assign read_changed      = pause && read_valid && sign != read_last;
    assign read_changes_next = read_changed && read_changes != 2'd2 ? read_changes + 2'd1
                                                                    : read_changes;
    assign rail_lock         = run && walking && check && stage_ok && steady && railed;
    assign walk_end          = walking && check && stage_ok && steady
                            && (railed || hold || (read_changed && read_changes_next == 2'd2));

    // ------------------------------------------------------------------------
    // Loss of lock
    // ------------------------------------------------------------------------
    logic [5:0] loss_cycle;
    logic [6:0] loss_edges;
    logic [7:0] loss_edges_next;
    logic       stuck;
    logic       miscount;
    logic       lost;

    assign loss_edges_next = loss_edges + 8'(divq_edge);
    assign stuck           = run_next >= STUCK_LENGTH;
    assign miscount        = loss_cycle == 6'd63
                          && (loss_edges_next < LOSS_EDGES - 8'd1
                           || loss_edges_next > LOSS_EDGES + 8'd1);
    assign lost            = locked && (stuck || miscount || misplaced);

    // ------------------------------------------------------------------------
    // Registers
    // ------------------------------------------------------------------------
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            divq_rise <= 1'b0;
        else
            divq_rise <= divq;
    end

    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            divq_sync <= '0;
            rise_sync <= '0;
        end else begin
            divq_sync <= {divq_sync[1:0], divq};
            rise_sync <= {rise_sync[1:0], divq_rise};
        end
    end

    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            holdoff      <= 2'd3;
            last_sign    <= 1'b0;
            last_valid   <= 1'b0;
            run_length   <= '0;
            sign_cycle   <= '0;
            change_count <= '0;
            sign_good    <= 1'b0;
            count_cycle  <= '0;
            edge_count   <= '0;
            count_good   <= 1'b0;
            loss_cycle   <= '0;
            loss_edges   <= '0;
            locked       <= 1'b0;
            last_toggle  <= 1'b0;
            toggle_valid <= 1'b0;
            toggle_armed <= 1'b0;
            placed       <= 1'b1;
            displaced    <= 1'b0;
            fast         <= 1'b0;
            walking      <= 1'b0;
            read_last    <= 1'b0;
            read_valid   <= 1'b0;
            read_changes <= '0;
            code_low     <= '0;
            code_high    <= '0;
            steady_count <= '0;
        end else if (!run) begin
            holdoff      <= 2'd3;
            last_valid   <= 1'b0;
            run_length   <= '0;
            sign_cycle   <= '0;
            change_count <= '0;
            sign_good    <= 1'b0;
            count_cycle  <= '0;
            edge_count   <= '0;
            count_good   <= 1'b0;
            loss_cycle   <= '0;
            loss_edges   <= '0;
            locked       <= 1'b0;
            toggle_valid <= 1'b0;
            toggle_armed <= 1'b0;
            placed       <= 1'b1;
            displaced    <= 1'b0;
            walking      <= 1'b0;
            read_valid   <= 1'b0;
            read_changes <= '0;
            steady_count <= '0;
        end else begin
            if (!pause) begin
                last_sign  <= sign;
                last_valid <= 1'b1;
            end
            run_length <= run_next;
            displaced  <= misplaced;
            fast       <= toggle;
            if (holdoff != 2'd0)
                holdoff <= holdoff - 2'd1;
            steady_count <= steady_next;
            code_low     <= spread ? dac : low_next;
            code_high    <= spread ? dac : high_next;
            if (counting) begin
                last_toggle  <= toggle;
                toggle_valid <= toggle_armed;
                toggle_armed <= 1'b1;
            end

            // Lock windows, restarted after a loss of lock
            if (lost) begin
                locked       <= 1'b0;
                sign_cycle   <= '0;
                change_count <= '0;
                sign_good    <= 1'b0;
                count_cycle  <= '0;
                edge_count   <= '0;
                count_good   <= 1'b0;
                placed       <= 1'b1;
            end else begin
                if (sign_end) begin
                    sign_cycle   <= '0;
                    change_count <= '0;
                    sign_good    <= sign_verdict;
                end else if (signing) begin
                    sign_cycle   <= sign_cycle_next[7:0];
                    change_count <= changes_next[7:0];
                end

                if (count_end) begin
                    count_cycle <= '0;
                    edge_count  <= '0;
                    count_good  <= count_verdict;
                    placed      <= 1'b1;
                end else if (counting) begin
                    count_cycle <= count_cycle_next[7:0];
                    edge_count  <= edges_next[7:0];
                    placed      <= placed_next;
                end

                if (lock_found && !locked && !walking) begin
                    if (check) begin
                        walking      <= 1'b1;
                        read_valid   <= 1'b0;
                        read_changes <= '0;
                    end else begin
                        locked     <= 1'b1;
                        loss_cycle <= '0;
                        loss_edges <= '0;
                    end
                end else if (walking) begin
                    if (!stage_ok || !check)
                        walking <= 1'b0;
                    else if (walk_end) begin
                        walking    <= 1'b0;
                        locked     <= 1'b1;
                        loss_cycle <= '0;
                        loss_edges <= '0;
                    end
                    if (pause) begin
                        read_last    <= sign;
                        read_valid   <= 1'b1;
                        read_changes <= read_changes_next;
                    end
                end
            end

            // Count window of 64 cycles, running from the lock
            if (locked && !lost) begin
                loss_cycle <= loss_cycle + 6'd1;
                loss_edges <= (loss_cycle == 6'd63) ? 7'd0 : loss_edges_next[6:0];
            end
        end
    end

endmodule
