// ==============================================================================
// tb_lock_detector.sv   lock, no lock and loss of lock sequences
// ==============================================================================
`timescale 1ns/1ps

module tb_lock_detector;

    logic       clk = 1'b1;
    logic       rst_n = 1'b0;
    logic       run = 1'b0;
    logic       sign = 1'b0;
    logic       divq = 1'b0;
    logic [7:0] sign_window = 8'd16;
    logic [7:0] changes = 8'd4;
    logic [7:0] count_window = 8'd16;
    logic       check = 1'b0;
    logic       ready = 1'b1;
    logic       locked;
    logic       checking;
    logic       walked;
    logic       rail_lock;
    logic       displaced;
    logic       fast;
    logic       count_good;

    lock_detector dut (.*);

    always #12.5 clk = ~clk;

    int checks = 0;
    int errors = 0;
    int k;
    int lock_edge;
    int parity;
    int offset;
    logic divq_toggle;

    task automatic expect_equal(string name, int actual, int expected);
        checks++;
        if (actual !== expected) begin
            errors++;
            $display("%s, update %0d: %0d, expected %0d", name, k, actual, expected);
        end
    endtask

    // One reference period. divq and the sign settle 3 ns after the rising
    // edge, and the period ends just after the update on the falling edge.
    task automatic period(logic run_level, logic sign_level, logic toggle);
        @(posedge clk);
        #3;
        run  = run_level;
        sign = sign_level;
        if (toggle)
            divq = ~divq;
        @(negedge clk);
        #1;
    endtask

    // Injection off for a few periods, with divq toggling every period
    task automatic restart();
        repeat (4)
            period(1'b0, 1'b0, 1'b1);
        expect_equal("cleared", locked, 0);
        k = 0;
    endtask

    // Lock from a cleared start with good signs and counts
    task automatic relock(string name);
        lock_edge = 0;
        for (k = 1; k <= 100 && lock_edge == 0; k++) begin
            period(1'b1, 1'(k % 2), k % 2 == 0);
            if (locked)
                lock_edge = k;
        end
        expect_equal(name, lock_edge > 0, 1);
    endtask

    // An extra or a missing divq edge after lock is a terminal count out of
    // its place, judged three updates after its period, so lock falls at once
    // instead of at the end of the 64-cycle count
    task automatic count_case(string name, int extra, int removed);
        int bad;
        restart();
        relock(name);
        parity = lock_edge % 2;
        bad = lock_edge + parity + (extra >= 1 ? 11 : 30);
        for (k = lock_edge + 1; k <= bad + 4; k++) begin
            offset = k - lock_edge - parity;
            divq_toggle = k % 2 == 0;
            if ((extra >= 1 && offset == 11) || (extra >= 2 && offset == 21))
                divq_toggle = 1'b1;
            if ((removed >= 1 && offset == 30) || (removed >= 2 && offset == 40))
                divq_toggle = 1'b0;
            period(1'b1, 1'(k % 2), divq_toggle);
            expect_equal(name, locked, k < bad + 3);
            if (k == bad + 3) begin
                expect_equal({name, ", displaced"}, displaced, 1);
                expect_equal({name, ", fast"}, fast, extra >= 1);
            end
        end
    endtask

    initial begin
        @(negedge clk);
        #1 rst_n = 1'b1;

        // --------------------------------------------------------------------
        // Lock exactly at the end of the first window after the hold-off
        // --------------------------------------------------------------------
        sign_window  = 8'd32;
        changes      = 8'd8;
        count_window = 8'd32;
        restart();
        for (k = 1; k <= 40; k++) begin
            period(1'b1, 1'(k % 2), k % 2 == 0);
            expect_equal("window 32", locked, k >= 35);
        end

        // --------------------------------------------------------------------
        // Unequal windows lock at the end of the longer one
        // --------------------------------------------------------------------
        sign_window  = 8'd16;
        changes      = 8'd4;
        count_window = 8'd32;
        restart();
        for (k = 1; k <= 40; k++) begin
            period(1'b1, 1'(k % 2), k % 2 == 0);
            expect_equal("count window 32, sign window 16", locked, k >= 35);
        end

        sign_window  = 8'd32;
        changes      = 8'd8;
        count_window = 8'd16;
        restart();
        for (k = 1; k <= 40; k++) begin
            period(1'b1, 1'(k % 2), k % 2 == 0);
            expect_equal("sign window 32, count window 16", locked, k >= 35);
            expect_equal("count verdict of the first count window", count_good, k >= 19);
        end

        // The second sign window (updates 20 to 35) sees a stuck sign, so
        // the lock waits for the third (36 to 51) on the count verdict of 35
        sign_window  = 8'd16;
        changes      = 8'd4;
        count_window = 8'd32;
        restart();
        for (k = 1; k <= 56; k++) begin
            period(1'b1, (k >= 20 && k <= 35) ? 1'b1 : 1'(k % 2), k % 2 == 0);
            expect_equal("stale count verdict", locked, k >= 51);
        end

        // The third count window (updates 36 to 51) is an edge short when the
        // sign window ends, so the lock comes with the next count window, on
        // the sign verdict of 51
        sign_window  = 8'd48;
        changes      = 8'd8;
        count_window = 8'd16;
        restart();
        for (k = 1; k <= 72; k++) begin
            period(1'b1, 1'(k % 2), k % 2 == 0 && k != 40);
            expect_equal("stale sign verdict", locked, k >= 67);
        end

        sign_window  = 8'd16;
        changes      = 8'd4;
        count_window = 8'd16;

        // The window takes the edges of periods 2 to 17, which the
        // two-stage synchroniser counts at updates 4 to 19
        restart();
        for (k = 1; k <= 19; k++) begin
            period(1'b1, 1'(k % 2), k % 2 == 0 && k <= 16);
            expect_equal("edges of periods 2 to 17", locked, k >= 19);
        end

        restart();
        for (k = 1; k <= 40; k++) begin
            period(1'b1, 1'(k % 2), k % 2 == 0);
            expect_equal("window 16", locked, k >= 19);
        end

        // --------------------------------------------------------------------
        // Loss on 64 equal signs, the first stuck sign at update 41
        // --------------------------------------------------------------------
        for (k = 41; k <= 110; k++) begin
            period(1'b1, 1'b1, k % 2 == 0);
            expect_equal("stuck sign loss", locked, k < 104);
        end

        // --------------------------------------------------------------------
        // Relock, then loss on divq every third period
        // --------------------------------------------------------------------
        lock_edge = 0;
        for (k = 111; k <= 160 && lock_edge == 0; k++) begin
            period(1'b1, 1'(k % 2), k % 2 == 0);
            if (locked)
                lock_edge = k;
        end
        expect_equal("relock after stuck sign", lock_edge > 0, 1);
        for (k = lock_edge + 1; k <= lock_edge + 12; k++) begin
            period(1'b1, 1'(k % 2), (k - lock_edge) % 3 == 0);
            if (k >= lock_edge + 6)
                expect_equal("divq every third period loses lock", locked, 0);
        end

        // --------------------------------------------------------------------
        // One extra or one missing divq edge loses lock
        // --------------------------------------------------------------------
        count_case("extra edge", 1, 0);
        count_case("missing edge", 0, 1);

        // --------------------------------------------------------------------
        // A terminal count moved before the rising edge loses lock as fast
        // although the count is right
        // --------------------------------------------------------------------
        // The toggle due 3 ns after the rising edge of period offset comes
        // 2 ns before it, so the rising edges see two toggles in a row.
        restart();
        relock("lock before a late count");
        parity = lock_edge % 2;
        offset = lock_edge + 4 - parity;
        for (k = lock_edge + 1; k <= offset + 4; k++) begin
            @(posedge clk);
            #3;
            sign = 1'(k % 2);
            if (k % 2 == 0 && k != offset)
                divq = ~divq;
            @(negedge clk);
            #1;
            if (k == offset - 1)
                #9.5 divq = ~divq;
            expect_equal("early terminal count", locked, k < offset + 2);
            if (k == offset + 2)
                expect_equal("early terminal count, fast", fast, 1);
        end

        // --------------------------------------------------------------------
        // Injection off clears lock at once
        // --------------------------------------------------------------------
        restart();
        relock("lock before clear");
        period(1'b0, 1'b0, 1'b0);
        expect_equal("clear", locked, 0);

        // --------------------------------------------------------------------
        // No lock on a stuck sign, wrong counts or too few sign changes
        // --------------------------------------------------------------------
        restart();
        for (k = 1; k <= 200; k++) begin
            period(1'b1, 1'b1, k % 2 == 0);
            expect_equal("stuck sign", locked, 0);
        end

        restart();
        for (k = 1; k <= 200; k++) begin
            period(1'b1, 1'(k % 2), k % 3 == 0);
            expect_equal("divq every third period", locked, 0);
        end

        restart();
        for (k = 1; k <= 200; k++) begin
            period(1'b1, 1'(k % 2), 1'b1);
            expect_equal("divq every period", locked, 0);
        end

        restart();
        for (k = 1; k <= 200; k++) begin
            period(1'b1, 1'(k % 2), 1'b0);
            expect_equal("divq stopped", locked, 0);
        end

        restart();
        for (k = 1; k <= 200; k++) begin
            period(1'b1, 1'((k / 6) % 2), k % 2 == 0);
            expect_equal("3 changes a window", locked, 0);
        end

        restart();
        for (k = 1; k <= 40; k++) begin
            period(1'b1, 1'((k / 4) % 2), k % 2 == 0);
            expect_equal("4 changes a window", locked, k >= 19);
        end

        // --------------------------------------------------------------------
        // Second stage held back until the calibration is ready
        // --------------------------------------------------------------------
        // Windows of 16 end with a lock verdict at updates 19, 35, 51 and so
        // on. Without ready the stage starts at the 17th of them, after 16
        // of waiting. With ready it starts at the first, and ready rising
        // during the wait starts it at the next window end.
        check = 1'b1;
        ready = 1'b0;
        restart();
        for (k = 1; k <= 290; k++) begin
            period(1'b1, 1'(k % 2), k % 2 == 0);
            expect_equal("checking after 16 windows of waiting", checking, k >= 19 + 16 * 16);
            expect_equal("no lock while checking", locked, 0);
        end

        ready = 1'b1;
        restart();
        for (k = 1; k <= 40; k++) begin
            period(1'b1, 1'(k % 2), k % 2 == 0);
            expect_equal("checking when ready", checking, k >= 19);
        end

        ready = 1'b0;
        restart();
        for (k = 1; k <= 80; k++) begin
            ready = k >= 60;
            period(1'b1, 1'(k % 2), k % 2 == 0);
            expect_equal("checking at the window end after ready", checking, k >= 67);
        end
        check = 1'b0;
        ready = 1'b1;

        $display("tb_lock_detector: %0d checks, %0d errors", checks, errors);
        if (errors != 0)
            $fatal(1, "tb_lock_detector failed");
        $finish;
    end

endmodule
