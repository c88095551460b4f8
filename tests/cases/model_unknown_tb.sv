`timescale 1ns / 1ps

// writes two rows, then searches with a known key, an unknown key bit, an unknown care bit and an unknown search
module model_unknown_tb;

    logic clk = 1'b0;
    logic search = 1'b0, write = 1'b0, read = 1'b0;
    logic [15:0] key = '0, care = '0, wdata = '0, wcare = '0;
    logic [3:0] addr = '0;
    logic [15:0] match, rdata, rcare;

    tcam_model dut (.*);

    always #2.5 clk = ~clk;

    task automatic step(input logic do_search, input logic [15:0] next_key, input logic [15:0] next_care);
        @(negedge clk);
        search = do_search;
        key = next_key;
        care = next_care;
        @(negedge clk);
        search = 1'b0;
        @(negedge clk);
    endtask

    task automatic show(input string name);
        $display("%s = %b", name, match[1:0]);
    endtask

    initial begin
        for (int row = 0; row < 16; row++) begin
            @(negedge clk);
            write = 1'b1;
            addr = row;
            wdata = 16'h00F0 + row;
            wcare = 16'hFFFF;
        end
        @(negedge clk);
        write = 1'b0;

        step(1'b1, 16'h00F1, 16'hFFFF);
        show("known");
        step(1'b1, 16'h00FX, 16'hFFFF);
        show("unknown_key");
        step(1'b1, 16'h00F0, 16'hFFFX);
        show("unknown_care");
        step(1'b1, 16'h00FX, 16'hFFF0);
        show("masked_unknown_key");
        step(1'bx, 16'h00F0, 16'hFFFF);
        show("unknown_search");
        $finish;
    end

endmodule
