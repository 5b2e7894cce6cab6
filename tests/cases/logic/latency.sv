`timescale 1ps / 1ps

module latency #(
    parameter int LATENCY = 4
);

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
    logic [5:0]  reg_addr = 6'h11;
    logic [15:0] reg_wdata = 16'h0000;
    logic        reg_we = 1'b0;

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

    logic [31:0] data_word = '0;
    logic [31:0] edge_word = '0;
    int          sent = 0;
    int          late_word;
    int          edges = 0;

    lane_logic #(.LATENCY(LATENCY)) dut (.*);

    always #250 clk2g = ~clk2g;

    // bytes of the word in flight, in the order the gearbox takes them
    always @(negedge clk2g) begin
        if (dut.gearbox.phase == 2'd0) begin
            sent++;
            data_word = sent == late_word ? 32'haaaaaaaa : 32'h00000000;
            edge_word = sent == late_word ? 32'h55555555 : 32'h00000000;
        end
        d <= data_word[8 * dut.gearbox.phase +: 8];
        e <= edge_word[8 * dut.gearbox.phase +: 8];
    end

    always @(posedge clk500) begin
        #1;
        edges++;
        $display("edge %0d rx_data %h lines %h %b %h %b", edges, rx_data, pid_therm, pid_quad,
                 pie_therm, pie_quad);
    end

    initial begin
        if (!$value$plusargs("late=%d", late_word)) late_word = 20;
        repeat (4) @(negedge clk2g);
        rst_n = 1'b1;
        repeat (late_word + 24) @(posedge clk500);
        $display("latency_parameter %0d", dut.LATENCY);
        $finish;
    end

endmodule
