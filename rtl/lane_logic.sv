module lane_logic #(
    parameter int LATENCY  = 4,
    parameter int FRACTION = 6,
    parameter int INNER_EYE_ALLOWED = 64
) (
    input  logic        clk2g,
    input  logic        rst_n,
    input  logic [7:0]  d,
    input  logic [7:0]  e,
    input  logic        cma_valid,
    input  logic        cma_hi,
    input  logic        cma_lo,
    input  logic [3:0]  cma_sx,
    input  logic        cma_chop,
    input  logic        cma_d,
    output logic        clk500,
    input  logic [5:0]  reg_addr,
    input  logic [15:0] reg_wdata,
    input  logic        reg_we,
    output logic [15:0] reg_rdata,
    output logic [31:0] rx_data,
    output logic [4:0]  tap0,
    output logic [4:0]  tap1,
    output logic [4:0]  tap2,
    output logic [4:0]  tap3,
    output logic [2:0]  trim1,
    output logic [2:0]  trim2,
    output logic [2:0]  trim3,
    output logic [4:0]  gain1,
    output logic [4:0]  gain2,
    output logic [4:0]  gain3,
    output logic [15:0] pid_therm,
    output logic [3:0]  pid_quad,
    output logic [15:0] pie_therm,
    output logic [3:0]  pie_quad,
    output logic [4:0]  mod,
    output logic        locked,
    output logic        failed,
    output logic [2:0]  cause
);

    // section gain codes at reset, for the GAIN register and the gain lines alike
    localparam logic [14:0] GAIN_RESET = {5'd15, 5'd15, 5'd15};

    if (INNER_EYE_ALLOWED < 0 || INNER_EYE_ALLOWED > 1023) begin : allowed_check
        $error("lane_logic: INNER_EYE_ALLOWED must lie within 0 to 1023");
    end

    logic               rst500_n;
    logic [31:0]        word_edge;
    logic [7:0]         sample0;
    logic [7:0]         sample1;

    logic               restart;
    logic               tap_freeze;
    logic               tap_override;
    logic               pi_override;
    logic [8:0]         trims;
    logic [14:0]        gains;
    logic [4:0]         modulus;
    logic [19:0]        override_taps;
    logic [5:0]         override_code;
    logic [2:0]         proportional_shift;
    logic [2:0]         integral_shift;
    logic [15:0]        cdr_timeout;
    logic [15:0]        cma_timeout;
    logic               eye_check;
    logic [9:0]         eye_allowed;
    logic               prbs_enable;
    logic               prbs31;
    logic               prbs_clear;
    logic               prbs_loopback;
    logic               prbs_inject;
    logic [5:0]         sum_limit;
    logic               sum_held;

    logic signed [6:0]  votes;
    logic [5:0]         transitions;
    logic signed [15:0] frequency;
    logic [5:0]         code;
    logic [5:0]         line_code;
    logic [15:0]        data_therm;
    logic [3:0]         data_quad;
    logic [15:0]        edge_therm;
    logic [3:0]         edge_quad;

    logic [19:0]        codes;
    logic [19:0]        taps;
    logic [2:0]         state;
    logic               cdr_locked;
    logic               hold;
    logic               load;
    logic               halve;
    logic               locked_last;
    logic               seq_locked;
    logic               seq_failed;
    logic [2:0]         seq_cause;
    logic [31:0]        generated;
    logic [15:0]        prbs_errors;

    gearbox gearbox (
        .clk2g, .rst_n, .d, .e, .cma_valid, .cma_hi, .cma_lo, .cma_sx, .cma_chop, .cma_d,
        .clk500, .rst500_n, .word_data(rx_data), .word_edge, .sample0, .sample1
    );

    regs #(.GAIN_RESET(GAIN_RESET), .INNER_EYE_ALLOWED(10'(INNER_EYE_ALLOWED))) regs (
        .clk(clk500), .rst_n(rst500_n),
        .addr(reg_addr), .wdata(reg_wdata), .we(reg_we), .rdata(reg_rdata),
        .locked, .failed, .cause, .cdr_locked, .state, .code(line_code),
        .taps({tap3, tap2, tap1, tap0}), .frequency(frequency), .prbs_errors, .sum_held,
        .restart, .tap_freeze, .tap_override, .pi_override, .trims, .gains, .modulus,
        .override_taps, .override_code, .proportional_shift, .integral_shift,
        .cdr_timeout, .cma_timeout, .eye_check, .eye_allowed, .prbs_enable, .prbs31, .prbs_clear,
        .prbs_loopback, .prbs_inject, .sum_limit
    );

    cdr #(.LATENCY(LATENCY)) cdr (
        .clk(clk500), .rst_n(rst500_n),
        .word_data(rx_data), .word_edge,
        .proportional_shift, .integral_shift,
        .override(pi_override), .override_code,
        .votes, .transitions, .frequency, .code,
        .data_therm, .data_quad, .edge_therm, .edge_quad
    );

    cma #(.FRACTION(FRACTION)) cma (
        .clk(clk500), .rst_n(rst500_n),
        .sample0, .sample1,
        .freeze(hold || tap_freeze), .load, .override(tap_override), .override_taps,
        .limit(sum_limit), .codes, .taps, .held(sum_held)
    );

    seq seq (
        .clk(clk500), .rst_n(rst500_n),
        .restart, .votes, .transitions, .frequency, .codes, .sample0, .sample1,
        .cdr_timeout, .cma_timeout, .eye_check, .eye_allowed,
        .state, .cdr_locked, .locked(seq_locked), .failed(seq_failed), .cause(seq_cause), .hold, .load,
        .halve
    );

    // the count restarts when the lane locks
    always_ff @(posedge clk500 or negedge rst500_n)
        if (!rst500_n) locked_last <= 1'b0;
        else           locked_last <= locked;

    prbs prbs (
        .clk(clk500), .rst_n(rst500_n),
        .data(rx_data), .enable(prbs_enable), .prbs31,
        .clear(prbs_clear || (locked && !locked_last)),
        .loopback(prbs_loopback), .inject(prbs_inject),
        .generated, .errors(prbs_errors)
    );

    // control lines leave one flop bank, with a copy of the data code for reading. the status
    // goes through it too, because the tap update on the edge that decides a failure would
    // otherwise reach the tap lines a word after failed rises
    always_ff @(posedge clk500 or negedge rst500_n)
        if (!rst500_n) begin
            {tap3, tap2, tap1, tap0} <= {5'd0, 5'd0, 5'd0, 5'd12};
            {trim3, trim2, trim1}    <= {3'd3, 3'd3, 3'd3};
            {gain3, gain2, gain1}    <= GAIN_RESET;
            mod                      <= 5'd14;
            pid_therm                <= 16'h0000;
            pid_quad                 <= 4'b0001;
            pie_therm                <= 16'hffff;
            pie_quad                 <= 4'b0010;
            line_code                <= '0;
            {locked, failed, cause}  <= '0;
        end else begin
            {tap3, tap2, tap1, tap0} <= taps;
            {trim3, trim2, trim1}    <= trims;
            {gain3, gain2, gain1}    <= gains;
            mod                      <= halve ? modulus >> 1 : modulus;
            pid_therm                <= data_therm;
            pid_quad                 <= data_quad;
            pie_therm                <= edge_therm;
            pie_quad                 <= edge_quad;
            line_code                <= code;
            {locked, failed, cause}  <= {seq_locked, seq_failed, seq_cause};
        end

endmodule
