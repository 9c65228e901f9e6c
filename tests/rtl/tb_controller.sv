// ==============================================================================
// tb_controller.sv   whole controller replaying a recorded stimulus
// ==============================================================================
`timescale 1ns/1ps

// The stimulus file (+stimulus=FILE) holds the number of updates, then one
// line an update: tdc_q divq reg_we reg_addr reg_wdata in hex, taken at that
// falling edge of ref_in, divq 3 ns after the rising edge before it. Update 0
// is the first edge after rst_n is released.
// Every update prints one row of outputs; a missing, short or garbled file
// stops the run with an error.

module tb_controller;

    logic        ref_in = 1'b1;
    logic        rst_n = 1'b0;
    logic [3:0]  reg_addr = '0;
    logic [15:0] reg_wdata = '0;
    logic        reg_we = 1'b0;
    logic [15:0] reg_rdata;
    logic        locked;
    logic        cal_fail;
    logic        tdc_q = 1'b0;
    logic        divq = 1'b0;
    logic [3:0]  band;
    logic [8:0]  dac;
    logic [3:0]  dtc_coarse;
    logic [6:0]  dtc_fine;
    logic        swap;
    logic [2:0]  mc;
    logic        inj_en;
    logic        skip_n;
    logic [5:0]  trim;
    logic        en;

    squedge_logic dut (.*);

    always #12.5 ref_in = ~ref_in;

    string       path;
    int          file;
    int          rows;
    int          fields;
    int          update;
    logic [31:0] value[5];

    initial begin
        if (!$value$plusargs("stimulus=%s", path))
            $fatal(1, "no +stimulus file");
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "can't open %s", path);
        if ($fscanf(file, "%d\n", rows) != 1 || rows <= 0)
            $fatal(1, "%s: no update count", path);

        // The first falling edge resets the logic, since rst_n starts low
        @(negedge ref_in);
        #5 rst_n = 1'b1;

        for (update = 0; update < rows; update++) begin
            fields = $fscanf(file, "%h %h %h %h %h\n",
                             value[0], value[1], value[2], value[3], value[4]);
            if (fields != 5)
                $fatal(1, "%s: update %0d: %0d fields", path, update, fields);
            if (value[0] > 1 || value[1] > 1 || value[2] > 1 || value[3] > 15
                    || value[4] > 16'hffff)
                $fatal(1, "%s: update %0d: value out of range", path, update);
            tdc_q     = value[0][0];
            reg_we    = value[2][0];
            reg_addr  = value[3][3:0];
            reg_wdata = value[4][15:0];

            // divq changes 3 ns after the rising edge, as a captured terminal count
            @(posedge ref_in);
            #3 divq = value[1][0];
            @(negedge ref_in);
            #1;
            $display("row %0d %h %h %h %h %h %h %h %h %h %h %h %h %h %h %h %h %h", update,
                     band, dac, dtc_coarse, dtc_fine, swap, mc, inj_en, en, locked,
                     cal_fail, dut.state, dut.core.residue, dut.g, dut.o, reg_rdata,
                     skip_n, trim);
        end
        if (!$feof(file) && $fscanf(file, "%h", value[0]) == 1)
            $fatal(1, "%s: more lines than its count of %0d", path, rows);
        $display("tb_controller: %0d updates", rows);
        $finish;
    end

endmodule
