`timescale 1ps / 1ps

module votes;

    logic               clk = 1'b0;
    logic               rst_n = 1'b0;
    logic [31:0]        word_data = '0;
    logic [31:0]        word_edge = '0;
    logic [2:0]         proportional_shift = 3'd3;
    logic [2:0]         integral_shift = 3'd4;
    logic               override = 1'b0;
    logic [5:0]         override_code = '0;
    logic signed [6:0]  votes;
    logic [5:0]         transitions;
    logic signed [15:0] frequency;
    logic [5:0]         code;
    logic [15:0]        data_therm, edge_therm;
    logic [3:0]         data_quad, edge_quad;

    logic [63:0]        words [0:4095];
    int                 count;
    string              path;

    cdr dut (.*);

    always #1000 clk = ~clk;

    initial begin
        if (!$value$plusargs("words=%s", path) || !$value$plusargs("count=%d", count)) begin
            $display("missing +words or +count");
            $finish;
        end
        if ($value$plusargs("proportional=%d", proportional_shift)) ;
        if ($value$plusargs("integral=%d", integral_shift)) ;
        $readmemh(path, words);
        repeat (2) @(negedge clk);
        rst_n = 1'b1;
        for (int i = 0; i < count + 8; i++) begin
            @(negedge clk);
            {word_data, word_edge} = i < count ? words[i] : {32'hffffffff, 32'hffffffff};
            @(posedge clk);
            #1;
            $display("word %0d votes %0d transitions %0d code %0d frequency %0d phase %0d", i, votes,
                     transitions, code, frequency, dut.phase);
        end
        $finish;
    end

endmodule
