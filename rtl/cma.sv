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
    output logic [19:0] codes,
    output logic [19:0] taps
);

    localparam int WIDTH = FRACTION + 6;
    localparam logic signed [WIDTH-1:0] LOW  = -(15 <<< FRACTION);
    localparam logic signed [WIDTH-1:0] HIGH = (16 <<< FRACTION) - 1;

    // one sample moves the accumulator one LSB against sgn(e) * sgn(x)
    function automatic logic signed [WIDTH-1:0] adapt(input logic signed [WIDTH-1:0] value,
                                                      input logic [7:0] sample, input int tap);
        logic error_positive;
        logic up;
        error_positive = sample[6] == (sample[5] | sample[4]);
        up = error_positive != sample[tap];
        if (!sample[7])                return value;
        else if (up && value != HIGH)  return value + 1'b1;
        else if (!up && value != LOW)  return value - 1'b1;
        else                           return value;
    endfunction

    function automatic logic signed [WIDTH-1:0] from_sign_magnitude(input logic [4:0] tap);
        logic signed [WIDTH-1:0] magnitude;
        magnitude = WIDTH'(tap[3:0]) <<< FRACTION;
        return tap[4] ? -magnitude : magnitude;
    endfunction

    for (genvar k = 0; k < 4; k++) begin : tap_loop
        localparam logic signed [WIDTH-1:0] START = (k == 0) ? (12 <<< FRACTION) : 0;
        logic signed [WIDTH-1:0] accumulator;
        logic signed [4:0]       code;

        always_ff @(posedge clk or negedge rst_n)
            if (!rst_n)        accumulator <= START;
            else if (override) accumulator <= from_sign_magnitude(override_taps[5*k +: 5]);
            else if (load)     accumulator <= START;
            else if (!freeze)  accumulator <= adapt(adapt(accumulator, sample0, k), sample1, k);

        assign code = 5'(accumulator >>> FRACTION);
        assign codes[5*k +: 5] = code;
        assign taps[5*k +: 5]  = {code[4], code[4] ? 4'(-code) : code[3:0]};
    end

endmodule
