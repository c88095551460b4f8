`timescale 1ns / 1ps

// the transistor search of the model bench, on the model: sixteen writes, then a one-bit mismatch, the timed match
// and a one-bit mismatch again; fit.svh holds the fitted parameters
module model_tb;

    localparam logic [15:0] BASE = 16'h5A3C;
    localparam logic [15:0] WORD = 16'hA5C3;
    localparam logic [15:0] MISMATCH = WORD ^ 16'h0080;
    localparam real PERIOD = 5.0;

    logic clk = 1'b0;
    logic search = 1'b0, write = 1'b0, read = 1'b0;
    logic [15:0] key = '0, care = '0, wdata = '0, wcare = '0;
    logic [3:0] addr = '0;
    logic [15:0] match, rdata, rcare;

    tcam_model #(
`include "fit.svh"
    ) dut (.*);

    always #(PERIOD / 2) clk = ~clk;

    // row 0 holds the word, the others the array bench's table
    function automatic logic [15:0] row_care(input int row);
        return ~(16'h0001 << ((row + 5) % 16));
    endfunction

    function automatic logic [15:0] row_data(input int row);
        return row == 0 ? WORD : (BASE ^ (16'h0001 << row)) & row_care(row);
    endfunction

    function automatic logic [15:0] expected(input logic [15:0] searched, input logic [15:0] mask);
        for (int row = 0; row < 16; row++) begin
            logic [15:0] both;
            both = (row == 0 ? 16'hFFFF : row_care(row)) & mask;
            expected[row] = ((row_data(row) ^ searched) & both) == 0;
        end
    endfunction

    int errors = 0;
    real least_margin = 1.0e9;
    real delay;

    task automatic launch(input logic [15:0] next_key, input logic do_search);
        @(negedge clk);
        search = do_search;
        key = next_key;
        care = 16'hFFFF;
        @(posedge clk);
    endtask

    // a search's outputs hold until the next search's race, so they are checked just after the next clk rise
    task automatic check(input logic [15:0] searched);
        #0.001;
        if (match !== expected(searched, 16'hFFFF)) errors++;
        if (dut.margin_v < least_margin) least_margin = dut.margin_v;
    endtask

    initial begin
        for (int row = 0; row < 16; row++) begin
            @(negedge clk);
            write = 1'b1;
            addr = row;
            wdata = row_data(row);
            wcare = row == 0 ? 16'hFFFF : row_care(row);
        end
        @(negedge clk);
        write = 1'b0;

        launch(MISMATCH, 1'b1);
        launch(WORD, 1'b1);
        check(MISMATCH);
        @(posedge match[0]);
        delay = $realtime - dut.line_edge;
        launch(MISMATCH, 1'b1);
        check(WORD);
        launch(MISMATCH, 1'b0);
        check(MISMATCH);

        $display("model_delay_ns = %.4f", delay);
        $display("model_margin_mv = %.2f", least_margin * 1000.0);
        $display("model_errors = %0d", errors);
        $finish;
    end

    initial begin
        #1000;
        $display("error: the model bench ran out of time");
        $finish;
    end

endmodule
