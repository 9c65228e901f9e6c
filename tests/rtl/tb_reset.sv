// ==============================================================================
// tb_reset.sv   no unknown output after reset
// ==============================================================================
`timescale 1ns/1ps

module tb_reset;

    logic        ref_in = 1'b1;
    logic        rst_n = 1'b0;
    logic        tdc_q = 1'b0;
    logic        divq = 1'b0;
    logic        alt = 1'b0;
    logic [38:0] dout;
    bit          watching = 0;

    // The second point differs from the first, so that a switch moves codes
    squedge_cosim #(.FCW_ALT(720896), .DAC_ALT(300), .SKIP_PERIOD(16), .TRIM_PRESET(21)) dut (
        .din       ({alt, divq, tdc_q, rst_n, ref_in}),
        .dout      (dout[31:0]),
        .dout_high (dout[38:32])
    );

    always #12.5 ref_in = ~ref_in;

    int checks = 0;
    int errors = 0;

    task automatic expect_known(string name);
        checks++;
        if ($isunknown(dout)) begin
            errors++;
            if (errors <= 10)
                $display("%0t: %s, dout = %b", $time, name, dout);
        end
    endtask

    task automatic expect_reset_values(string name);
        checks++;
        if (dout[28] !== 1'b0 || dout[29] !== 1'b0 || dout[8:0] !== 9'd256
                || dout[27:25] !== 3'd7 || dout[37:32] !== 6'd21 || dout[38] !== 1'b1) begin
            errors++;
            $display("%0t: %s, dout = %b", $time, name, dout);
        end
    endtask

    always @(dout)
        if (watching)
            expect_known("output change");

    // Random but known tdc_q and divq, 3 ns after each rising edge
    int unsigned seed = 1;

    always @(posedge ref_in) begin
        #3;
        tdc_q = 1'($urandom(seed));
        divq  = 1'($urandom(seed));
    end

    // alt toggles at times unrelated to ref_in, and is high at the second
    // asynchronous reset
    always #503.3 alt = ~alt;

    // Each switch of alt turns injection off for a while
    int inj_en_falls = 0;

    always @(negedge dout[28])
        if (watching && rst_n)
            inj_en_falls++;

    initial begin
        // rst_n low from time zero gives no edge, so the first falling edge
        // of ref_in resets the logic
        @(negedge ref_in);
        #0.1;
        watching = 1;
        expect_known("first falling edge in reset");
        expect_reset_values("first falling edge in reset");
        #20 rst_n = 1'b1;
        repeat (100) begin
            @(negedge ref_in);
            #1 expect_known("after release");
        end

        // Asynchronous reset in the middle of a period
        #6 rst_n = 1'b0;
        #0.1;
        expect_known("asynchronous reset");
        expect_reset_values("asynchronous reset");
        #30 rst_n = 1'b1;
        repeat (200) begin
            @(negedge ref_in);
            #1 expect_known("after second release");
        end

        checks++;
        if (inj_en_falls < 10) begin
            errors++;
            $display("only %0d switches turned injection off", inj_en_falls);
        end

        $display("tb_reset: %0d checks, %0d errors", checks, errors);
        if (errors != 0)
            $fatal(1, "tb_reset failed");
        $finish;
    end

endmodule
