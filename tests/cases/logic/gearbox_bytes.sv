`timescale 1ps / 1ps

module gearbox_bytes;

    logic        clk2g = 1'b0;
    logic        rst_n = 1'b0;
    logic [7:0]  d = 8'h00;
    logic [7:0]  e = 8'h00;
    logic        cma_valid = 1'b0;
    logic        cma_hi = 1'b0;
    logic        cma_lo = 1'b0;
    logic [3:0]  cma_sx = 4'b0000;
    logic        cma_chop = 1'b0;
    logic        cma_d = 1'b0;
    logic        clk500;
    logic        rst500_n;
    logic [31:0] word_data;
    logic [31:0] word_edge;
    logic [7:0]  sample0;
    logic [7:0]  sample1;

    int          count = 0;
    int          pattern;

    gearbox dut (.*);

    always #250 clk2g = ~clk2g;

    // a counting byte stream, with a comparator sample on the cycles the pattern picks
    always @(negedge clk2g) begin
        count++;
        d         <= 8'(count);
        e         <= ~8'(count);
        cma_valid <= (pattern >> (count % 8)) & 1;
        cma_chop  <= count[1];
        {cma_d, cma_hi, cma_lo, cma_sx} <= 7'(count);
    end

    always @(posedge clk500) begin
        #1;
        $display("word %h %h %h %h", word_data, word_edge, sample0, sample1);
    end

    initial begin
        if (!$value$plusargs("pattern=%d", pattern)) pattern = 8'b01010101;
        repeat (4) @(negedge clk2g);
        rst_n = 1'b1;
        repeat (12) @(posedge clk500);
        $finish;
    end

endmodule
