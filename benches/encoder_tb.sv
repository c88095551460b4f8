`timescale 1ns/1ps

module encoder_tb;

    localparam int rows = 16;
    localparam int directed_keys = 8;
    localparam int random_keys = 400;
    localparam int searches = directed_keys + random_keys;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic        search = 1'b0;
    logic        write = 1'b0;
    logic        read = 1'b0;
    logic [15:0] key = '0;
    logic [15:0] care = '0;
    logic [3:0]  row = '0;
    logic [15:0] wdata = '0;
    logic [15:0] wcare = '0;
    logic [15:0] match, rdata, rcare;
    logic [3:0]  addr;
    logic        hit;

    tcam_model macro (
        .clk, .search, .write, .read, .key, .care, .addr(row), .wdata, .wcare,
        .match, .rdata, .rcare
    );

    tcam_encoder dut (.clk, .rst_n, .match, .addr, .hit);

    always #2.5 clk = ~clk;

    // stored table: the low nibble is the row number, bit 15 is X in odd rows
    logic [15:0] stored_data [rows];
    logic [15:0] stored_care [rows];

    initial begin
        stored_data = '{16'ha970, 16'hd351, 16'he902, 16'hf443, 16'hb704, 16'h8b85, 16'hb946, 16'hd047,
                        16'h8648, 16'hc649, 16'ha5aa, 16'h8e1b, 16'h8d3c, 16'h8c4d, 16'hc73e, 16'hd11f};
        stored_care = '{16'hfbff, 16'h7fdf, 16'hfdcf, 16'h7f4f, 16'hff5f, 16'h7bcf, 16'hbfff, 16'h5bef,
                        16'hffef, 16'h7eff, 16'hefff, 16'h6ebf, 16'hdd7f, 16'h5fcf, 16'hf7ff, 16'h71ff};
    end

    function automatic logic [15:0] reference_match(input logic [15:0] search_key, search_care);
        logic [15:0] result;
        for (int r = 0; r < rows; r++)
            result[r] = &(~(search_key ^ stored_data[r]) | ~search_care | ~stored_care[r]);
        return result;
    endfunction

    function automatic logic [3:0] lowest_row(input logic [15:0] vector);
        int r = 0;
        while (r < rows - 1 && !vector[r])
            r++;
        return 4'(r);
    endfunction

    logic [15:0] keys [searches];
    logic [15:0] cares [searches];
    logic [15:0] expected [searches];
    int failures = 0;
    int hits = 0;
    int several = 0;
    int seed = 1;

    // directed keys and the rows each one aims at
    task automatic directed(input int index, input logic [15:0] search_key, search_care, aimed);
        keys[index] = search_key;
        cares[index] = search_care;
        expected[index] = reference_match(search_key, search_care);
        if (expected[index] !== aimed) begin
            $display("directed key %0d: table gives %h, aimed at %h", index, expected[index], aimed);
            failures++;
        end
    endtask

    initial begin
        #0;
        directed(0, {~stored_data[5][15:4], 4'd5}, 16'hffff, 16'h0000);
        directed(1, stored_data[0] ^ ~stored_care[0], 16'hffff, 16'h0001);
        directed(2, stored_data[15] ^ ~stored_care[15], 16'hffff, 16'h8000);
        directed(3, 16'h0008, 16'h0008, 16'hff00);
        directed(4, 16'h8001, 16'h8001, 16'haaaa);
        directed(5, 16'h0006, 16'h800f, 16'h0000);
        directed(6, 16'h8000, 16'h8000, 16'hffff);
        directed(7, 16'h5a5a, 16'h0000, 16'hffff);

        // random keys, some built on a stored row so that hits are common
        for (int i = directed_keys; i < searches; i++) begin
            logic [15:0] base;
            base = $random(seed);
            case (i % 4)
                0: cares[i] = $random(seed);
                1: cares[i] = $random(seed) & $random(seed);
                2: cares[i] = $random(seed) & $random(seed) & $random(seed);
                3: begin
                    base = stored_data[$unsigned($random(seed)) % rows] ^ ($random(seed) & 16'hfff0);
                    cares[i] = $random(seed) | 16'h000f;
                end
            endcase
            keys[i] = base;
            expected[i] = reference_match(keys[i], cares[i]);
        end
    end

    // sixteen writes, address and data changed at clk fall
    task automatic write_row(input int r);
        @(posedge clk);
        #0.2 write = 1'b1;
        #2.3 row = 4'(r);
        wdata = stored_data[r];
        wcare = stored_care[r];
    endtask

    initial begin
        #1.0;
        for (int r = 0; r < rows; r++)
            write_row(r);
        @(posedge clk);
        #0.2 write = 1'b0;
        #1.0 rst_n = 1'b1;

        // search j is driven after edge j and sampled at edge j + 1, its match vector is
        // checked before edge j + 2 and the encoder's outputs after edge j + 2
        for (int j = 0; j <= searches + 1; j++) begin
            @(posedge clk);
            #0.2;
            search = j < searches;
            if (j < searches) begin
                key = keys[j];
                care = cares[j];
            end

            #2.3;
            if (j >= 2)
                check_outputs(j - 2);

            #2.4;
            if (j >= 1 && j <= searches)
                check_match(j - 1);
        end

        $display("searches: %0d, hits: %0d, several rows: %0d", searches, hits, several);
        $display("failures = %0d", failures);
        $finish;
    end

    task automatic check_match(input int j);
        if (match !== expected[j]) begin
            $display("search %0d, key %h care %h: match %b, expected %b", j, keys[j], cares[j], match, expected[j]);
            failures++;
        end
    endtask

    task automatic check_outputs(input int j);
        logic want_hit;
        want_hit = |expected[j];
        hits += want_hit;
        several += $countones(expected[j]) > 1;
        if (hit !== want_hit || $isunknown(addr) || (want_hit && addr !== lowest_row(expected[j]))) begin
            $display("search %0d, key %h care %h: addr %h hit %b, expected addr %h hit %b",
                     j, keys[j], cares[j], addr, hit, lowest_row(expected[j]), want_hit);
            failures++;
        end
    endtask

    initial begin
        #20000;
        $display("watchdog: the bench did not finish");
        $fatal(1);
    end

endmodule
