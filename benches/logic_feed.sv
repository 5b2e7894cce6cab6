`timescale 1ps / 1ps

module logic_feed;

    logic        clk2g = 1'b1;
    logic        rst_n;
    logic [79:0] feed;
    logic [5:0]  reg_addr;
    logic [15:0] reg_wdata;
    logic        reg_we;
    logic [1:0]  part = 2'd0;
    logic        word_start;

    logic [7:0]  d;
    logic [7:0]  e;
    logic        cma_valid;
    logic        cma_hi;
    logic        cma_lo;
    logic [3:0]  cma_sx;
    logic        cma_chop;
    logic        cma_d;

    logic        clk500;
    logic [15:0] reg_rdata;
    logic [31:0] rx_data;
    logic [4:0]  tap0, tap1, tap2, tap3;
    logic [2:0]  trim1, trim2, trim3;
    logic [4:0]  gain1, gain2, gain3;
    logic [15:0] pid_therm, pie_therm;
    logic [3:0]  pid_quad, pie_quad;
    logic [4:0]  mod;
    logic        locked, failed;
    logic [2:0]  cause;
    logic [125:0] outputs;

    lane_logic lane (.*);

    always #250 clk2g = ~clk2g;

    // byte of the word, counted in falling edges from time 0
    always @(negedge clk2g) part <= part + 2'd1;

    assign word_start = part == 2'd0;

    // The word is written once, on the falling edge that starts it, and its bytes follow on
    // the next three. The comparator samples of UIs 0 and 16 are offered in the first and
    // third byte and held through the byte after.
    assign d                                         = feed[8 * part +: 8];
    assign e                                         = feed[32 + 8 * part +: 8];
    assign {cma_chop, cma_d, cma_hi, cma_lo, cma_sx} = part[1] ? feed[79:72] : feed[71:64];
    assign cma_valid                                 = rst_n && !part[0];

    // every output the harness reads, one read a word
    assign outputs = {lane.cdr.phase, reg_rdata, cause, failed, locked, gain3, gain2, gain1, trim3,
                      trim2, trim1, mod, pie_quad, pie_therm, pid_quad, pid_therm, tap3, tap2, tap1, tap0};

endmodule
