`timescale 1ps / 1ps

module prbs_words;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic [31:0] data = '0;
    logic        enable = 1'b1;
    logic        prbs31 = 1'b0;
    logic        clear = 1'b0;
    logic        loopback = 1'b0;
    logic        inject = 1'b0;
    logic [31:0] generated;
    logic [15:0] errors;

    logic [31:0] words [0:8191];
    int          count = 0;
    string       path;

    prbs dut (.*);

    always #1000 clk = ~clk;

    initial begin
        if (!$value$plusargs("prbs31=%d", prbs31)) begin
            $display("missing +prbs31");
            $finish;
        end
        if ($value$plusargs("words=%s", path)) begin
            if (!$value$plusargs("count=%d", count)) begin
                $display("missing +count");
                $finish;
            end
            $readmemh(path, words);
        end
        repeat (2) @(negedge clk);
        rst_n = 1'b1;

        // generator from reset
        for (int i = 0; i < 8; i++) begin
            @(posedge clk);
            #1;
            $display("generated %0d %h", i, generated);
        end

        // checker on the given words
        @(negedge clk);
        clear = 1'b1;
        @(negedge clk);
        clear = 1'b0;
        for (int i = 0; i < count; i++) begin
            data = words[i];
            @(negedge clk);
        end
        #1;
        $display("errors %0d", errors);
        $finish;
    end

endmodule
