`timescale 1ps / 1ps

module logic_reset;

    logic        clk2g = 1'b0;
    logic        rst_n = 1'b0;
    logic [7:0]  d = 8'h5a;
    logic [7:0]  e = 8'h3c;
    logic        cma_valid = 1'b0;
    logic        cma_hi = 1'b0;
    logic        cma_lo = 1'b0;
    logic [3:0]  cma_sx = 4'b0101;
    logic        cma_chop = 1'b1;
    logic        cma_d = 1'b1;
    logic [5:0]  reg_addr = 6'h10;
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

    logic [142:0] outputs;
    int           unknown;

    lane_logic dut (.*);

    assign outputs = {clk500, reg_rdata, rx_data, tap0, tap1, tap2, tap3, trim1, trim2, trim3,
                      gain1, gain2, gain3, pid_therm, pid_quad, pie_therm, pie_quad, mod, locked,
                      failed, cause};

    always #250 clk2g = ~clk2g;

    // inputs move on the falling edge, as the lane drives them
    always @(negedge clk2g) begin
        d         <= {d[6:0], d[7]};
        e         <= {e[0], e[7:1]};
        cma_valid <= ~cma_valid;
    end

    initial begin
        repeat (8) @(negedge clk2g);
        rst_n = 1'b1;
        @(posedge clk2g);
        #1;
        unknown = 0;
        for (int i = 0; i < $bits(outputs); i++)
            if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) unknown++;
        $display("reset_unknown_outputs = %0d", unknown);
        $finish(0);
    end

endmodule
