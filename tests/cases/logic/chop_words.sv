`timescale 1ps / 1ps

module chop_words;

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
    logic [19:0] codes;
    logic [19:0] taps;

    logic [7:0]  samples [0:8191];
    int          count;
    int          taken = 0;
    logic        strobe = 1'b0;
    string       path;

    gearbox gearbox (.*);

    cma cma (
        .clk(clk500), .rst_n(rst500_n), .sample0, .sample1,
        .freeze(1'b0), .load(1'b0), .override(1'b0), .override_taps(20'd0), .codes, .taps
    );

    always #250 clk2g = ~clk2g;

    // raw comparator lines {cma_chop, cma_d, cma_hi, cma_lo, cma_sx}, one strobe every other cycle
    always @(negedge clk2g)
        if (rst500_n && taken < count) begin
            strobe    <= !strobe;
            cma_valid <= !strobe;
            if (!strobe) begin
                {cma_chop, cma_d, cma_hi, cma_lo, cma_sx} <= samples[taken];
                taken++;
            end
        end else begin
            cma_valid <= 1'b0;
        end

    always @(posedge clk500)
        if (rst500_n) begin
            #1;
            $display("word %h %h codes %0d %0d %0d %0d", sample0, sample1, $signed(codes[4:0]),
                     $signed(codes[9:5]), $signed(codes[14:10]), $signed(codes[19:15]));
        end

    initial begin
        if (!$value$plusargs("samples=%s", path) || !$value$plusargs("count=%d", count)) begin
            $display("missing +samples or +count");
            $finish;
        end
        $readmemh(path, samples);
        repeat (4) @(negedge clk2g);
        rst_n = 1'b1;
        wait (taken == count);
        repeat (6) @(posedge clk500);
        #2;
        $finish;
    end

endmodule
