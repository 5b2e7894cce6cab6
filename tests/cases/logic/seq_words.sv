`timescale 1ps / 1ps

module seq_words;

    logic               clk = 1'b0;
    logic               rst_n = 1'b0;
    logic               restart = 1'b0;
    logic signed [6:0]  votes = '0;
    logic [5:0]         transitions = '0;
    logic signed [15:0] frequency = '0;
    logic [19:0]        codes = '0;
    logic [7:0]         sample0 = '0;
    logic [7:0]         sample1 = '0;
    logic [15:0]        cdr_timeout = 16'd4096;
    logic [15:0]        cma_timeout = 16'd16384;
    logic               eye_check = 1'b1;
    logic [9:0]         eye_allowed = 10'd64;
    logic [2:0]         state;
    logic               cdr_locked;
    logic               locked;
    logic               failed;
    logic [2:0]         cause;
    logic               hold;
    logic               load;
    logic               halve;

    int                 file;
    int                 index = 0;
    int                 fields;
    int                 restart_bit, vote_value, transition_value, frequency_value, code_value;
    int                 first, second;
    string              path;

    seq dut (.*);

    always #1000 clk = ~clk;

    // one line a word: restart votes transitions frequency codes sample0 sample1
    initial begin
        if (!$value$plusargs("words=%s", path)) begin
            $display("missing +words");
            $finish;
        end
        void'($value$plusargs("cdr_timeout=%d", cdr_timeout));
        void'($value$plusargs("cma_timeout=%d", cma_timeout));
        void'($value$plusargs("eye_check=%d", eye_check));
        void'($value$plusargs("eye_allowed=%d", eye_allowed));
        file = $fopen(path, "r");
        if (file == 0) begin
            $display("cannot open %s", path);
            $finish;
        end
        repeat (2) @(negedge clk);
        rst_n = 1'b1;
        while (!$feof(file)) begin
            fields = $fscanf(file, "%d %d %d %d %h %h %h\n", restart_bit, vote_value, transition_value,
                             frequency_value, code_value, first, second);
            if (fields != 7) break;
            restart     = restart_bit[0];
            votes       = 7'(vote_value);
            transitions = 6'(transition_value);
            frequency   = 16'(frequency_value);
            codes       = 20'(code_value);
            sample0     = 8'(first);
            sample1     = 8'(second);
            @(posedge clk);
            #1;
            $display("word %0d state %0d cdr_locked %0d locked %0d failed %0d cause %0d hold %0d load %0d",
                     index, state, cdr_locked, locked, failed, cause, hold, load, " halve %0d", halve);
            index++;
            @(negedge clk);
        end
        $finish;
    end

endmodule
