`timescale 1ns/1ps

module encoder_reset_tb;

    logic        clk = 1'b0;
    logic        rst_n = 1'b1;
    logic [15:0] match = 'x;
    logic [3:0]  addr;
    logic        hit;
    int unknowns = 0;
    int seed = 3;

    tcam_encoder dut (.clk, .rst_n, .match, .addr, .hit);

    always #2.5 clk = ~clk;

    task automatic count_unknowns();
        for (int b = 0; b < 4; b++)
            unknowns += $isunknown(addr[b]);
        unknowns += $isunknown(hit);
    endtask

    initial begin
        // asserted before the first edge, so only an asynchronous reset clears the outputs at once
        #1.0 rst_n = 1'b0;
        #0.1 count_unknowns();

        repeat (2) @(posedge clk);
        #1.0 match = $random(seed);
        repeat (2) begin
            @(posedge clk);
            #1.0 match = $random(seed);
        end
        count_unknowns();

        #0.5 rst_n = 1'b1;
        count_unknowns();
        repeat (4) begin
            @(posedge clk);
            #0.5 count_unknowns();
            match = $random(seed);
        end

        $display("reset_unknowns = %0d", unknowns);
        $finish;
    end

endmodule
