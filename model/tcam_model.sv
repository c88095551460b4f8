`timescale 1ns / 1ps

// defaults are the model bench's fit at typ on the extracted core; the bench passes its own fit at each corner
module tcam_model #(
    parameter real T_LAUNCH_NS = 0.011,   // clk rise to search-line edge, negative as the line follows the key before clk
    parameter real T_SL_NS = 0.470,       // search-line edge to eval (race start)
    parameter real Q_FIXED_FC = 11.62,    // match-line charge to threshold, no stack conducting
    parameter real Q_STACK_FC = 0.457,    // added charge of each cared bit's conducting top device
    parameter real C_HIGH_FIXED_FF = 27.88, // line capacitance from threshold to the mloff level, no stack conducting
    parameter real C_HIGH_STACK_FF = 0.335, // added capacitance of each cared bit over that swing
    parameter real I_SRC_UA = 39.33,      // row source current, harmonic mean over the swing to threshold
    parameter real I_HIGH_UA = 35.47,     // row source current, mean over the swing from threshold to the mloff level
    parameter real G_PD_US = 143.8,       // chord conductance of one conducting compare stack at its settled level
    parameter real V_TH = 0.515,          // sense threshold
    parameter real T_DELAY_NS = 0.423,    // dummy's threshold crossing to mloff rise
    parameter real T_LATCH_NS = 0.0,      // mloff rise to the last match output, where that comes later
    parameter real VDD = 1.2
) (
    input  logic        clk,
    input  logic        search,
    input  logic        write,
    input  logic        read,
    input  logic [15:0] key,
    input  logic [15:0] care,
    input  logic [3:0]  addr,
    input  logic [15:0] wdata,
    input  logic [15:0] wcare,
    output logic [15:0] match,
    output logic [15:0] rdata,
    output logic [15:0] rcare
);

    // stored codes: (s1, s0) = (1, 0) for 1, (0, 1) for 0, (0, 0) for x
    logic [15:0] s1 [16];
    logic [15:0] s0 [16];

    real ml [16];           // each match line at the mloff rise
    real margin_v;          // least margin of the last search
    real delay_ns;          // search-line edge to valid outputs of the last search
    realtime line_edge;     // moment of the last search's search-line edge

    logic [3:0] read_addr;
    logic read_pending = 1'b0;

    initial begin
        for (int row = 0; row < 16; row++) begin
            s1[row] = 'x;
            s0[row] = 'x;
        end
        match = 'x;
    end

    // operations at clk rise
    always @(posedge clk) begin
        if ($isunknown(write) || write && $isunknown(addr)) begin
            for (int row = 0; row < 16; row++) begin
                if ($isunknown(addr) || addr == row) begin
                    s1[row] <= 'x;
                    s0[row] <= 'x;
                end
            end
        end else if (write) begin
            s1[addr] <= wdata & wcare;
            s0[addr] <= ~wdata & wcare;
        end
        read_pending <= read;
        read_addr <= addr;
    end

    // the key and care latches close at clk rise; a race that outlasts its cycle overlaps the next one
    always @(posedge clk) begin
        if ($isunknown(search)) begin
            fork
                lost_search();
            join_none
        end else if (search) begin
            fork
                race(key, care);
            join_none
        end
    end

    // $countones and the reductions below skip x, so an unknown operation or key gives unknown outputs on purpose
    task automatic lost_search();
        #(T_LAUNCH_NS + T_SL_NS);
        match = 'x;
        margin_v = 0.0;
    endtask

    // read data at clk fall; the read access time is the readback bench's, not modelled
    always @(negedge clk) begin
        if (read_pending) begin
            rdata = s1[read_addr];
            rcare = s1[read_addr] ^ s0[read_addr];
        end
    end

    // stacks pulling a line down: a cared bit's high search line on a storage gate that is on
    function automatic int conducting(input int row, input logic [15:0] sl, input logic [15:0] slb);
        return $countones(sl & s0[row]) + $countones(slb & s1[row]);
    endfunction

    // the race of one search
    task automatic race(input logic [15:0] search_key, input logic [15:0] search_care);
        logic [15:0] sl, slb, result;
        int cared, stacks;
        real q_race, t_race, c_line, slope, level [16], low_side, high_side;

        sl = search_care & search_key;
        slb = search_care & ~search_key;
        cared = $countones(search_care);

        q_race = Q_FIXED_FC + cared * Q_STACK_FC;
        t_race = q_race / I_SRC_UA;
        c_line = C_HIGH_FIXED_FF + cared * C_HIGH_STACK_FF;
        slope = I_HIGH_UA / c_line;

        // a matching line climbs on from threshold until mloff; a mismatching one settles where its stacks take
        // the whole source current
        high_side = VDD;
        low_side = VDD;
        for (int row = 0; row < 16; row++) begin
            stacks = conducting(row, sl, slb);
            if (stacks == 0) begin
                level[row] = V_TH + slope * T_DELAY_NS;
                if (level[row] > VDD) level[row] = VDD;
                if (level[row] - V_TH < high_side) high_side = level[row] - V_TH;
            end else begin
                level[row] = I_SRC_UA / (stacks * G_PD_US);
                if (stacks == 1 && V_TH - level[row] < low_side) low_side = V_TH - level[row];
            end
            result[row] = level[row] > V_TH;
            if ($isunknown(s1[row]) || $isunknown(s0[row]) || $isunknown(search_care) || $isunknown(search_key & search_care))
                result[row] = 1'bx;
        end

        // eval may come before the search-line edge, so both are timed from clk
        #(T_LAUNCH_NS + T_SL_NS);
        line_edge = $realtime - T_SL_NS;
        // the latches open at eval and pass the reset lines
        match = '0;
        #(t_race + T_DELAY_NS + T_LATCH_NS);
        match = result;
        foreach (level[row]) ml[row] = level[row];
        margin_v = high_side < low_side ? high_side : low_side;
        delay_ns = T_SL_NS + t_race + T_DELAY_NS + T_LATCH_NS;
    endtask

endmodule
