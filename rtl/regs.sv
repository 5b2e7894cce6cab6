module regs #(
    parameter logic [14:0] GAIN_RESET,
    parameter logic [9:0]  INNER_EYE_ALLOWED
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [5:0]  addr,
    input  logic [15:0] wdata,
    input  logic        we,
    output logic [15:0] rdata,
    input  logic        locked,
    input  logic        failed,
    input  logic [2:0]  cause,
    input  logic        cdr_locked,
    input  logic [2:0]  state,
    input  logic [5:0]  code,
    input  logic [19:0] taps,
    input  logic [15:0] frequency,
    input  logic [15:0] prbs_errors,
    input  logic        sum_held,
    output logic        restart,
    output logic        tap_freeze,
    output logic        tap_override,
    output logic        pi_override,
    output logic [8:0]  trims,
    output logic [14:0] gains,
    output logic [4:0]  modulus,
    output logic [19:0] override_taps,
    output logic [5:0]  override_code,
    output logic [2:0]  proportional_shift,
    output logic [2:0]  integral_shift,
    output logic [15:0] cdr_timeout,
    output logic [15:0] cma_timeout,
    output logic        eye_check,
    output logic [9:0]  eye_allowed,
    output logic        prbs_enable,
    output logic        prbs31,
    output logic        prbs_clear,
    output logic        prbs_loopback,
    output logic        prbs_inject,
    output logic [5:0]  sum_limit
);

    localparam logic [5:0] CTRL        = 6'h00;
    localparam logic [5:0] TRIM        = 6'h01;
    localparam logic [5:0] MOD         = 6'h02;
    localparam logic [5:0] TAP_SET01   = 6'h03;
    localparam logic [5:0] TAP_SET23   = 6'h04;
    localparam logic [5:0] CODE_SET    = 6'h05;
    localparam logic [5:0] CDR_GAIN    = 6'h06;
    localparam logic [5:0] CDR_TIMEOUT = 6'h07;
    localparam logic [5:0] CMA_TIMEOUT = 6'h08;
    localparam logic [5:0] PRBS_CTRL   = 6'h09;
    localparam logic [5:0] PRBS_ERRORS = 6'h0a;
    localparam logic [5:0] GAIN        = 6'h0b;
    localparam logic [5:0] INNER_EYE   = 6'h0c;
    localparam logic [5:0] SUM_LIMIT   = 6'h0d;
    localparam logic [5:0] STATUS      = 6'h10;
    localparam logic [5:0] CODE        = 6'h11;
    localparam logic [5:0] TAPS01      = 6'h12;
    localparam logic [5:0] TAPS23      = 6'h13;
    localparam logic [5:0] FREQUENCY   = 6'h14;

    // the strongest code (15, -12, 0, 0) must stay reachable
    localparam logic [5:0] SUM_LIMIT_RESET = 6'd27;

    logic        sum_bound;
    logic [15:0] tap_set01;
    logic [15:0] tap_set23;
    logic [15:0] taps01;
    logic [15:0] taps23;

    // writes
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            restart            <= 1'b0;
            tap_freeze         <= 1'b0;
            tap_override       <= 1'b0;
            pi_override        <= 1'b0;
            trims              <= {3'd3, 3'd3, 3'd3};
            gains              <= GAIN_RESET;
            modulus            <= 5'd14;
            override_taps      <= {5'd0, 5'd0, 5'd0, 5'd12};
            override_code      <= '0;
            proportional_shift <= 3'd3;
            integral_shift     <= 3'd4;
            cdr_timeout        <= 16'd4096;
            cma_timeout        <= 16'd16384;
            eye_check          <= 1'b1;
            eye_allowed        <= INNER_EYE_ALLOWED;
            prbs_enable        <= 1'b1;
            prbs31             <= 1'b1;
            prbs_clear         <= 1'b0;
            prbs_loopback      <= 1'b0;
            prbs_inject        <= 1'b0;
            sum_limit          <= SUM_LIMIT_RESET;
        end else begin
            restart     <= we && addr == CTRL && wdata[0];
            prbs_clear  <= we && addr == PRBS_CTRL && wdata[2];
            prbs_inject <= we && addr == PRBS_CTRL && wdata[4];
            if (we)
                case (addr)
                    CTRL:        {pi_override, tap_override, tap_freeze} <= wdata[3:1];
                    TRIM:        trims <= wdata[8:0];
                    MOD:         modulus <= wdata[4:0];
                    TAP_SET01:   override_taps[9:0] <= {wdata[12:8], wdata[4:0]};
                    TAP_SET23:   override_taps[19:10] <= {wdata[12:8], wdata[4:0]};
                    CODE_SET:    override_code <= wdata[5:0];
                    CDR_GAIN:    {integral_shift, proportional_shift} <= {wdata[6:4], wdata[2:0]};
                    CDR_TIMEOUT: cdr_timeout <= wdata;
                    CMA_TIMEOUT: cma_timeout <= wdata;
                    PRBS_CTRL:   {prbs_loopback, prbs31, prbs_enable} <= {wdata[3], wdata[1:0]};
                    GAIN:        gains <= wdata[14:0];
                    INNER_EYE:   {eye_check, eye_allowed} <= {wdata[15], wdata[9:0]};
                    SUM_LIMIT:   sum_limit <= wdata[5:0];
                    default: ;
                endcase
        end

    // sticky until restart
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)        sum_bound <= 1'b0;
        else if (restart)  sum_bound <= 1'b0;
        else if (sum_held) sum_bound <= 1'b1;

    // reads
    assign tap_set01 = {3'd0, override_taps[9:5], 3'd0, override_taps[4:0]};
    assign tap_set23 = {3'd0, override_taps[19:15], 3'd0, override_taps[14:10]};
    assign taps01    = {3'd0, taps[9:5], 3'd0, taps[4:0]};
    assign taps23    = {3'd0, taps[19:15], 3'd0, taps[14:10]};

    always_comb
        case (addr)
            CTRL:        rdata = {12'd0, pi_override, tap_override, tap_freeze, 1'b0};
            TRIM:        rdata = {7'd0, trims};
            MOD:         rdata = {11'd0, modulus};
            TAP_SET01:   rdata = tap_set01;
            TAP_SET23:   rdata = tap_set23;
            CODE_SET:    rdata = {10'd0, override_code};
            CDR_GAIN:    rdata = {9'd0, integral_shift, 1'b0, proportional_shift};
            CDR_TIMEOUT: rdata = cdr_timeout;
            CMA_TIMEOUT: rdata = cma_timeout;
            PRBS_CTRL:   rdata = {12'd0, prbs_loopback, 1'b0, prbs31, prbs_enable};
            PRBS_ERRORS: rdata = prbs_errors;
            GAIN:        rdata = {1'b0, gains};
            INNER_EYE:   rdata = {eye_check, 5'd0, eye_allowed};
            SUM_LIMIT:   rdata = {10'd0, sum_limit};
            STATUS:      rdata = {5'd0, state, 1'b0, sum_bound, cdr_locked, cause, failed, locked};
            CODE:        rdata = {10'd0, code};
            TAPS01:      rdata = taps01;
            TAPS23:      rdata = taps23;
            FREQUENCY:   rdata = frequency;
            default:     rdata = '0;
        endcase

endmodule
