module cdr #(
    parameter int LATENCY = 4
) (
    input  logic               clk,
    input  logic               rst_n,
    input  logic [31:0]        word_data,
    input  logic [31:0]        word_edge,
    input  logic [2:0]         proportional_shift,
    input  logic [2:0]         integral_shift,
    input  logic               override,
    input  logic [5:0]         override_code,
    output logic signed [6:0]  votes,
    output logic [5:0]         transitions,
    output logic signed [15:0] frequency,
    output logic [5:0]         code,
    output logic [15:0]        data_therm,
    output logic [3:0]         data_quad,
    output logic [15:0]        edge_therm,
    output logic [3:0]         edge_quad
);

    // vote register, code register and output bank take three words, the rest is padding
    localparam int PAD = LATENCY - 3;

    if (LATENCY < 3) begin : latency_check
        $error("cdr: LATENCY must be at least 3 words");
    end

    logic [32:0]        before_after;
    logic [31:0]        between;
    logic               last_data;
    logic               last_edge;
    logic [5:0]         early_count;
    logic [5:0]         transition_count;
    logic               up;
    logic               down;
    logic [15:0]        phase;
    logic [15:0]        phase_next;
    logic signed [17:0] integrated;
    logic signed [15:0] frequency_next;
    logic signed [12:0] increment;
    logic signed [12:0] bounded;
    logic [5:0]         target;
    logic [5:0]         difference;
    logic [5:0]         code_next;

    // alexander votes, the first edge against the previous word's last bit
    assign before_after = {word_data, last_data};
    assign between      = {word_edge[30:0], last_edge};

    always_comb begin
        early_count      = '0;
        transition_count = '0;
        for (int i = 0; i < 32; i++)
            if (before_after[i] != before_after[i + 1]) begin
                transition_count = transition_count + 1'b1;
                if (between[i] == before_after[i]) early_count = early_count + 1'b1;
            end
    end

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            last_data   <= 1'b0;
            last_edge   <= 1'b0;
            votes       <= '0;
            transitions <= '0;
        end else begin
            last_data   <= word_data[31];
            last_edge   <= word_edge[31];
            votes       <= 7'(2 * early_count) - 7'(transition_count);
            transitions <= transition_count;
        end

    // latency padding of the decision
    if (PAD > 0) begin : padding
        logic [2*PAD-1:0] line;

        always_ff @(posedge clk or negedge rst_n)
            if (!rst_n) line <= '0;
            else        line <= {line, votes > 0, votes < 0};

        assign {up, down} = line[2*PAD-1 -: 2];
    end else begin : no_padding
        assign {up, down} = {votes > 0, votes < 0};
    end

    // second-order filter, phase in 2^-10 and frequency in 2^-16 of a code step
    always_comb begin
        integrated = 18'(frequency);
        if (up) integrated = integrated + (18'sd1 <<< integral_shift);
        if (down) integrated = integrated - (18'sd1 <<< integral_shift);
        if (integrated > 18'sd32767)       frequency_next = 16'sd32767;
        else if (integrated < -18'sd32767) frequency_next = -16'sd32767;
        else                               frequency_next = 16'(integrated);

        increment = 13'(frequency_next >>> 6);
        if (up) increment = increment + 13'(13'sd1024 >>> proportional_shift);
        if (down) increment = increment - 13'(13'sd1024 >>> proportional_shift);

        // below one step a word, so the code moves one step at most
        if (increment > 13'sd1023)       bounded = 13'sd1023;
        else if (increment < -13'sd1023) bounded = -13'sd1023;
        else                             bounded = increment;
        phase_next = phase + 16'(bounded);
    end

    // code register, walking one step towards its target
    assign target     = override ? override_code : phase_next[15:10];
    assign difference = target - code;
    assign code_next  = (difference == 6'd0) ? code
                      : difference[5]        ? code - 6'd1
                      :                        code + 6'd1;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            phase     <= '0;
            frequency <= '0;
            code      <= '0;
        end else begin
            code <= code_next;
            if (override) begin
                phase <= {code_next, 10'd0};
            end else begin
                phase     <= phase_next;
                frequency <= frequency_next;
            end
        end

    // boundary-switched encoders, edge at code + 16
    function automatic logic [19:0] encode(input logic [5:0] value);
        logic [4:0]  ones;
        logic [16:0] units;
        ones  = value[4] ? 5'd16 - value[3:0] : {1'b0, value[3:0]};
        units = (17'd1 << ones) - 17'd1;
        return {units[15:0], 4'b0001 << value[5:4]};
    endfunction

    assign {data_therm, data_quad} = encode(code);
    assign {edge_therm, edge_quad} = encode(code + 6'd16);

endmodule
