`timescale 1ns/1ps

module encoder_reset_tb;

    logic        clk = 1'b0;
    logic        rst_n = 1'b1;
    logic        search = 1'bx;
    logic [15:0] match = 'x;
    logic [3:0]  addr;
    logic        hit;
    int unknowns = 0;
    int seed = 3;

    tcam_encoder dut (.clk, .rst_n, .search, .match, .addr, .hit);

    always #2.5 clk = ~clk;

    task automatic count_unknowns();
        for (int b = 0; b < 4; b++)
            unknowns += $isunknown(addr[b]);
        unknowns += $isunknown(hit);
    endtask

    // The macro's latches pass their reset lines from eval, about 0.7 ns after the clk rise that takes the
    // search, and the match vector is valid by 3.5 ns. Before the first eval they hold their power-up state.
    always @(posedge clk)
        if (search === 1'b1) begin
            #0.7 match = '0;
            #2.8 match = $random(seed);
        end

    initial begin
        // asserted before the first edge, so only an asynchronous reset clears the outputs at once
        #1.0 rst_n = 1'b0;
        search = 1'b0;
        #0.1 count_unknowns();

        repeat (3) @(posedge clk);
        #0.5 count_unknowns();

        #0.5 rst_n = 1'b1;
        count_unknowns();

        // idle cycles with match still unknown
        repeat (3) begin
            @(posedge clk);
            #0.5 count_unknowns();
        end

        // searches back to back, the first one taken at the next rise
        #0.2 search = 1'b1;
        repeat (5) begin
            @(posedge clk);
            #0.5 count_unknowns();
        end

        // idle again, match held
        search = 1'b0;
        repeat (2) begin
            @(posedge clk);
            #0.5 count_unknowns();
        end

        $display("reset_unknowns = %0d", unknowns);
        $finish;
    end

endmodule
