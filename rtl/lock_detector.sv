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
    input  logic       ready = 1'b1,
    input  logic [8:0] dac = 9'd0,
    output logic       locked,
    output logic       checking,
    output logic       walked,
    output logic       rail_lock,
    output logic       displaced,
    output logic       fast,
    output logic       count_good
);

    localparam logic [6:0] STUCK_LENGTH  = 7'd64;
    localparam logic [7:0] LOSS_EDGES    = 8'd32;
    localparam logic [2:0] STEADY_BLOCKS = 3'd4;
    localparam logic [8:0] STEADY_SPAN   = 9'd4;
    localparam logic [4:0] WAIT_WINDOWS  = 5'd16;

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
    // The codes are kept as the low and high ends of blocks of 16 updates.
    // steady means that the four whole blocks before this one and this one so
    // far, 65 to 80 updates, span at most 4 LSB, so it holds over the last 64
    // updates at least.
    logic [3:0]      block_position;
    logic [2:0]      blocks;
    logic [8:0]      block_low;
    logic [8:0]      block_high;
    logic [8:0]      low_next;
    logic [8:0]      high_next;
    logic [3:0][8:0] past_low;
    logic [3:0][8:0] past_high;
    logic [8:0]      window_low;
    logic [8:0]      window_high;
    logic            steady;

    assign low_next  = block_position == 4'd0 || dac < block_low  ? dac : block_low;
    assign high_next = block_position == 4'd0 || dac > block_high ? dac : block_high;

    always_comb begin
        window_low  = low_next;
        window_high = high_next;
        for (int i = 0; i < 4; i++) begin
            if (past_low[i] < window_low)
                window_low = past_low[i];
            if (past_high[i] > window_high)
                window_high = past_high[i];
        end
    end

    assign steady = blocks == STEADY_BLOCKS && window_high - window_low <= STEADY_SPAN;

    // ------------------------------------------------------------------------
    // Second stage
    // ------------------------------------------------------------------------
    // With check set, the first stage's verdicts start the second stage
    // (checking) instead of raising locked. Its walk ends (walked) at the
    // second change in a row of the sign of the readings after skips (pause),
    // since one noisy reading a few codes from the null can change it once.
    // locked then rises once the first stage still holds and the code is
    // steady. A trim that can't move (hold) waives the walk, and one held at
    // a rail (railed) raises locked with rail_lock, which fails the
    // calibration. A first-stage verdict that turns bad ends the second
    // stage without lock.
    //
    // The stage starts only once the calibration is ready, so that the walk
    // does not null an offset that g's first gears still move. A calibration
    // that never gets ready is waited for WAIT_WINDOWS lock windows at most.
    logic [4:0] waits;
    logic       read_last;
    logic       read_valid;
    logic [1:0] read_changes;
    logic       read_changed;
    logic [1:0] read_changes_next;
    logic       walked_next;
    logic       stage_done;

    assign read_changed      = pause && read_valid && sign != read_last;
    assign read_changes_next = !pause                  ? read_changes
                             : !read_changed           ? 2'd0
                             : read_changes == 2'd2    ? 2'd2
                             :                           read_changes + 2'd1;
    assign walked_next       = walked || (read_changed && read_changes_next == 2'd2);
    assign rail_lock         = run && checking && check && stage_ok && steady && railed;
    assign stage_done        = checking && check && stage_ok && steady
                            && (railed || hold || walked_next);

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
            holdoff        <= 2'd3;
            last_sign      <= 1'b0;
            last_valid     <= 1'b0;
            run_length     <= '0;
            sign_cycle     <= '0;
            change_count   <= '0;
            sign_good      <= 1'b0;
            count_cycle    <= '0;
            edge_count     <= '0;
            count_good     <= 1'b0;
            loss_cycle     <= '0;
            loss_edges     <= '0;
            locked         <= 1'b0;
            last_toggle    <= 1'b0;
            toggle_valid   <= 1'b0;
            toggle_armed   <= 1'b0;
            placed         <= 1'b1;
            displaced      <= 1'b0;
            fast           <= 1'b0;
            checking       <= 1'b0;
            walked         <= 1'b0;
            read_last      <= 1'b0;
            read_valid     <= 1'b0;
            read_changes   <= '0;
            waits          <= '0;
            block_position <= '0;
            blocks         <= '0;
            block_low      <= '0;
            block_high     <= '0;
            past_low       <= '0;
            past_high      <= '0;
        end else if (!run) begin
            holdoff        <= 2'd3;
            last_valid     <= 1'b0;
            run_length     <= '0;
            sign_cycle     <= '0;
            change_count   <= '0;
            sign_good      <= 1'b0;
            count_cycle    <= '0;
            edge_count     <= '0;
            count_good     <= 1'b0;
            loss_cycle     <= '0;
            loss_edges     <= '0;
            locked         <= 1'b0;
            toggle_valid   <= 1'b0;
            toggle_armed   <= 1'b0;
            placed         <= 1'b1;
            displaced      <= 1'b0;
            checking       <= 1'b0;
            walked         <= 1'b0;
            read_valid     <= 1'b0;
            read_changes   <= '0;
            waits          <= '0;
            block_position <= '0;
            blocks         <= '0;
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
            block_low      <= low_next;
            block_high     <= high_next;
            block_position <= block_position + 4'd1;
            if (block_position == 4'd15) begin
                blocks    <= blocks == STEADY_BLOCKS ? blocks : blocks + 3'd1;
                past_low  <= {past_low[2:0], low_next};
                past_high <= {past_high[2:0], high_next};
            end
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

                if (lock_found && !locked && !checking) begin
                    if (!check) begin
                        locked     <= 1'b1;
                        loss_cycle <= '0;
                        loss_edges <= '0;
                    end else if (ready || waits == WAIT_WINDOWS) begin
                        checking     <= 1'b1;
                        walked       <= 1'b0;
                        read_valid   <= 1'b0;
                        read_changes <= '0;
                        waits        <= '0;
                    end else
                        waits <= waits + 5'd1;
                end else if (checking) begin
                    if (!stage_ok || !check)
                        checking <= 1'b0;
                    else if (stage_done) begin
                        checking   <= 1'b0;
                        locked     <= 1'b1;
                        loss_cycle <= '0;
                        loss_edges <= '0;
                    end
                    if (pause) begin
                        read_last    <= sign;
                        read_valid   <= 1'b1;
                        read_changes <= read_changes_next;
                    end
                    walked <= walked_next;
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
