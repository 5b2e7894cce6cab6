`timescale 1ps / 1ps

module codes;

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

    lane_logic dut (.*);

    always #250 clk2g = ~clk2g;

    task automatic write(input logic [5:0] address, input logic [15:0] value);
        @(negedge clk500);
        reg_addr  = address;
        reg_wdata = value;
        reg_we    = 1'b1;
        @(negedge clk500);
        reg_we    = 1'b0;
        reg_addr  = 6'h11;
    endtask

    // lines and the code register, once a word
    always @(posedge clk500) begin
        #1;
        if (rst_n)
            $display("lines %h %b %h %b code %0d", pid_therm, pid_quad, pie_therm, pie_quad,
                     reg_addr == 6'h11 ? reg_rdata : 16'hffff);
    end

    initial begin
        $display("latency_parameter %0d", dut.LATENCY);
        repeat (4) @(negedge clk2g);
        rst_n = 1'b1;
        repeat (4) @(negedge clk500);
        write(6'h05, 16'd31);
        write(6'h00, 16'h0008);
        repeat (40) @(negedge clk500);
        write(6'h05, 16'd62);
        repeat (40) @(negedge clk500);
        write(6'h05, 16'd29);
        repeat (40) @(negedge clk500);
        $finish;
    end

endmodule
