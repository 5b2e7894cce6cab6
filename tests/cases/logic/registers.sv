`timescale 1ps / 1ps

module registers;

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
    logic [5:0]  reg_addr = 6'h00;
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
    endtask

    task automatic read(input logic [5:0] address, input string label);
        @(negedge clk500);
        reg_addr = address;
        #1;
        $display("%s %h %h", label, address, reg_rdata);
    endtask

    task automatic outputs(input string label);
        @(negedge clk500);
        $display("%s taps %h %h %h %h trims %0d %0d %0d gains %0d %0d %0d mod %0d", label, tap0, tap1,
                 tap2, tap3, trim1, trim2, trim3, gain1, gain2, gain3, mod);
    endtask

    initial begin
        repeat (4) @(negedge clk2g);
        rst_n = 1'b1;
        repeat (3) @(negedge clk500);

        // reset values
        for (int address = 0; address < 64; address++) read(address, "reset");
        outputs("reset");

        // control lines follow their registers
        write(6'h01, 16'h01ca);
        write(6'h0b, 16'hf8d5);
        write(6'h02, 16'h0005);
        write(6'h03, 16'h1a0f);
        write(6'h04, 16'h0310);
        write(6'h00, 16'h0004);
        repeat (3) @(negedge clk500);
        outputs("written");
        read(6'h12, "written");
        read(6'h13, "written");
        read(6'h01, "written");
        read(6'h0b, "written");
        write(6'h00, 16'h0000);

        // prbs loopback, two single-bit errors injected
        write(6'h09, 16'h000b);
        repeat (3) @(negedge clk500);
        write(6'h09, 16'h000f);
        repeat (6) @(negedge clk500);
        read(6'h0a, "clean");
        write(6'h09, 16'h001b);
        repeat (60) @(negedge clk500);
        write(6'h09, 16'h001b);
        repeat (60) @(negedge clk500);
        read(6'h0a, "injected");

        // inner-eye check fields, then a second reset
        write(6'h0c, 16'hffff);
        read(6'h0c, "eye");
        write(6'h0c, 16'h0155);
        read(6'h0c, "eye");

        // code-sum limit and its status bit, set from a forced hold and cleared by restart
        write(6'h0d, 16'hffff);
        read(6'h0d, "limit");
        write(6'h0d, 16'h0014);
        read(6'h0d, "limit");
        @(negedge clk500);
        $display("cma_limit %0d", dut.cma.limit);
        read(6'h10, "unbound");
        @(negedge clk500);
        force dut.sum_held = 1'b1;
        @(negedge clk500);
        release dut.sum_held;
        read(6'h10, "bound");
        repeat (20) @(negedge clk500);
        write(6'h02, 16'h000e);
        read(6'h10, "bound");
        write(6'h00, 16'h0001);
        read(6'h10, "restarted");
        rst_n = 1'b0;
        repeat (4) @(negedge clk2g);
        rst_n = 1'b1;
        repeat (3) @(negedge clk500);
        read(6'h0c, "again");
        read(6'h0d, "again");
        $finish;
    end

endmodule
