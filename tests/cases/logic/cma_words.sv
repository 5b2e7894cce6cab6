`timescale 1ps / 1ps

module cma_words;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic [7:0]  sample0 = '0;
    logic [7:0]  sample1 = '0;
    logic        freeze = 1'b0;
    logic        load = 1'b0;
    logic        override = 1'b0;
    logic [19:0] override_taps = '0;
    logic [5:0]  limit = 6'd60;
    logic [19:0] codes;
    logic [19:0] taps;
    logic        held;
    logic        held_word = 1'b0;

    logic [47:0] words [0:8191];
    int          count;
    string       path;

    cma dut (.*);

    always #1000 clk = ~clk;

    // word fields: override taps, override, load, freeze, sample1, sample0
    initial begin
        if (!$value$plusargs("words=%s", path) || !$value$plusargs("count=%d", count)) begin
            $display("missing +words or +count");
            $finish;
        end
        void'($value$plusargs("limit=%d", limit));
        $readmemh(path, words);
        repeat (2) @(negedge clk);
        rst_n = 1'b1;
        #1;
        $display("codes %0d %0d %0d %0d taps %h %h %h %h held %b", $signed(codes[4:0]), $signed(codes[9:5]),
                 $signed(codes[14:10]), $signed(codes[19:15]), taps[4:0], taps[9:5], taps[14:10],
                 taps[19:15], held_word);
        for (int i = 0; i < count; i++) begin
            @(negedge clk);
            {override_taps, override, load, freeze} = words[i][47:25];
            {sample1, sample0} = words[i][15:0];
            // held is combinational on the accumulators, so it is read before the edge that takes the move
            #1;
            held_word = held;
            @(posedge clk);
            #1;
            $display("codes %0d %0d %0d %0d taps %h %h %h %h held %b", $signed(codes[4:0]), $signed(codes[9:5]),
                     $signed(codes[14:10]), $signed(codes[19:15]), taps[4:0], taps[9:5], taps[14:10],
                     taps[19:15], held_word);
        end
        $finish;
    end

endmodule
