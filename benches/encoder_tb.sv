`timescale 1ns/1ps

module encoder_tb;

    localparam int rows = 16;
    localparam int directed_keys = 2 * rows - 1 + 8;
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

    tcam_encoder dut (.clk, .rst_n, .search, .match, .addr, .hit);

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
        for (int r = 0; r < rows; r++)
            if (vector[r])
                return 4'(r);
        return 4'd0;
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

        // Every row alone, then every row but the last as the lowest of two, on the row number in the low
        // nibble. The first search hits, so that outputs held at 0 a cycle too long fail.
        for (int r = 0; r < rows; r++)
            directed(r, stored_data[r], 16'h000f, 16'd1 << r);
        for (int r = 0; r < rows - 1; r++) begin
            logic [3:0] partner;
            partner = 4'(r) | 4'(r + 1);
            directed(rows + r, stored_data[r], {12'h000, ~(partner ^ 4'(r))}, (16'd1 << r) | (16'd1 << partner));
        end

        directed(2 * rows - 1, {~stored_data[5][15:4], 4'd5}, 16'hffff, 16'h0000);
        directed(2 * rows, stored_data[0] ^ ~stored_care[0], 16'hffff, 16'h0001);
        directed(2 * rows + 1, stored_data[15] ^ ~stored_care[15], 16'hffff, 16'h8000);
        directed(2 * rows + 2, 16'h0008, 16'h0008, 16'hff00);
        directed(2 * rows + 3, 16'h8001, 16'h8001, 16'haaaa);
        directed(2 * rows + 4, 16'h0006, 16'h800f, 16'h0000);
        directed(2 * rows + 5, 16'h8000, 16'h8000, 16'hffff);
        directed(2 * rows + 6, 16'h5a5a, 16'h0000, 16'hffff);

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
            else
                check_before_result();

            #2.4;
            if (j >= 1 && j <= searches)
                check_match(j - 1);
        end

        check_coverage();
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
        if (hit !== want_hit || addr !== lowest_row(expected[j])) begin
            $display("search %0d, key %h care %h: addr %h hit %b, expected addr %h hit %b",
                     j, keys[j], cares[j], addr, hit, lowest_row(expected[j]), want_hit);
            failures++;
        end
    endtask

    // the match vector is still unknown, so the outputs must be held at 0
    task automatic check_before_result();
        if (hit !== 1'b0 || addr !== 4'd0) begin
            $display("before the first result: addr %h hit %b, expected addr 0 hit 0", addr, hit);
            failures++;
        end
    endtask

    // each row decides a search alone and as the lowest of several; row 15 cannot be the lowest of several
    task automatic check_coverage();
        int alone [rows];
        int lowest [rows];
        int covered_alone = 0;
        int covered_lowest = 0;
        for (int r = 0; r < rows; r++) begin
            alone[r] = 0;
            lowest[r] = 0;
        end

        for (int j = 0; j < searches; j++)
            if (expected[j] != 16'h0000) begin
                if ($countones(expected[j]) == 1)
                    alone[lowest_row(expected[j])]++;
                else
                    lowest[lowest_row(expected[j])]++;
            end

        for (int r = 0; r < rows; r++) begin
            covered_alone += alone[r] > 0;
            covered_lowest += lowest[r] > 0;
            if (alone[r] == 0) begin
                $display("row %0d is never the lone match", r);
                failures++;
            end
            if (r < rows - 1 && lowest[r] == 0) begin
                $display("row %0d is never the lowest of several matches", r);
                failures++;
            end
        end
        $display("rows matching alone: %0d, rows lowest of several: %0d", covered_alone, covered_lowest);
    endtask

    initial begin
        #20000;
        $display("watchdog: the bench did not finish");
        $fatal(1);
    end

endmodule
