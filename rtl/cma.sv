module cma #(
    parameter int FRACTION = 6
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [7:0]  sample0,
    input  logic [7:0]  sample1,
    input  logic        freeze,
    input  logic        load,
    input  logic        override,
    input  logic [19:0] override_taps,
    input  logic [5:0]  limit,
    output logic [19:0] codes,
    output logic [19:0] taps,
    output logic        held
);

    localparam int WIDTH = FRACTION + 6;
    localparam logic signed [WIDTH-1:0] LOW  = -(15 <<< FRACTION);
    localparam logic signed [WIDTH-1:0] HIGH = (16 <<< FRACTION) - 1;

    typedef logic signed [WIDTH-1:0] value_t;

    // one sample moves the accumulator one LSB against sgn(e) * sgn(x)
    function automatic value_t adapt(input value_t value, input logic [7:0] sample, input int tap);
        logic error_positive;
        logic up;
        error_positive = sample[6] == (sample[5] | sample[4]);
        up = error_positive != sample[tap];
        if (!sample[7])                return value;
        else if (up && value != HIGH)  return value + 1'b1;
        else if (!up && value != LOW)  return value - 1'b1;
        else                           return value;
    endfunction

    function automatic logic [6:0] size(input value_t value);
        logic signed [5:0] code;
        code = 6'(value >>> FRACTION);
        return 7'(code < 0 ? -code : code);
    endfunction

    // one sample on all four taps. moves that keep or lower |code| go first, then the raising
    // moves in tap order while the sum stays within the limit, so that taps crossing a code
    // boundary together can never pass it
    function automatic logic [4*WIDTH:0] bounded(input logic [4*WIDTH-1:0] values, input logic [7:0] sample,
                                                 input logic [5:0] limit);
        value_t     value [4];
        value_t     next [4];
        logic [3:0] raises;
        logic [6:0] total;
        logic [6:0] raised;
        logic       stopped;

        total = '0;
        for (int k = 0; k < 4; k++) begin
            value[k]  = values[WIDTH*k +: WIDTH];
            next[k]   = adapt(value[k], sample, k);
            raises[k] = size(next[k]) > size(value[k]);
            total     = total + (raises[k] ? size(value[k]) : size(next[k]));
        end

        stopped = 1'b0;
        for (int k = 0; k < 4; k++)
            if (raises[k]) begin
                raised = total - size(value[k]) + size(next[k]);
                if (raised > 7'(limit)) begin
                    next[k] = value[k];
                    stopped = 1'b1;
                end else
                    total = raised;
            end

        return {stopped, next[3], next[2], next[1], next[0]};
    endfunction

    function automatic value_t from_sign_magnitude(input logic [4:0] tap);
        value_t magnitude;
        magnitude = WIDTH'(tap[3:0]) <<< FRACTION;
        return tap[4] ? -magnitude : magnitude;
    endfunction

    logic [4*WIDTH-1:0] accumulators;
    logic [4*WIDTH:0]   first;
    logic [4*WIDTH:0]   second;

    assign first  = bounded(accumulators, sample0, limit);
    assign second = bounded(first[4*WIDTH-1:0], sample1, limit);

    for (genvar k = 0; k < 4; k++) begin : tap_loop
        localparam value_t START = (k == 0) ? (12 <<< FRACTION) : 0;
        value_t            accumulator;
        logic signed [4:0] code;

        always_ff @(posedge clk or negedge rst_n)
            if (!rst_n)        accumulator <= START;
            else if (override) accumulator <= from_sign_magnitude(override_taps[5*k +: 5]);
            else if (load)     accumulator <= START;
            else if (!freeze)  accumulator <= second[WIDTH*k +: WIDTH];

        assign accumulators[WIDTH*k +: WIDTH] = accumulator;
        assign code = 5'(accumulator >>> FRACTION);
        assign codes[5*k +: 5] = code;
        assign taps[5*k +: 5]  = {code[4], code[4] ? 4'(-code) : code[3:0]};
    end

    assign held = !override && !load && !freeze && (first[4*WIDTH] || second[4*WIDTH]);

endmodule
