module prbs (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [31:0] data,
    input  logic        enable,
    input  logic        prbs31,
    input  logic        clear,
    input  logic        loopback,
    input  logic        inject,
    output logic [31:0] generated,
    output logic [15:0] errors
);

    logic [30:0] state;
    logic [30:0] start;
    logic [62:0] sequence_bits;
    logic        prbs31_last;
    logic        reseed;
    logic [31:0] checked;
    logic [30:0] history;
    logic [62:0] received;
    logic [31:0] misses;
    logic [5:0]  miss_count;
    logic [16:0] total;
    logic        primed;

    // x^7 + x^6 + 1 or x^31 + x^28 + 1, bit 0 of each word sent first
    function automatic logic [62:0] extend(input logic [62:0] bits, input logic wide, input int first);
        for (int i = first; i < 63; i++)
            bits[i] = wide ? bits[i - 31] ^ bits[i - 28] : bits[i - 7] ^ bits[i - 6];
        return bits;
    endfunction

    // generator, holding the next 31 bits and reseeded to ones when the mode changes
    assign reseed        = clear || prbs31 != prbs31_last;
    assign start         = reseed ? {31{1'b1}} : state;
    assign sequence_bits = prbs31 ? extend({32'd0, start}, 1'b1, 31) : extend({56'd0, start[6:0]}, 1'b0, 7);

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            state     <= {31{1'b1}};
            prbs31_last <= 1'b0;
            generated <= '0;
        end else begin
            state     <= sequence_bits[62:32];
            prbs31_last <= prbs31;
            generated <= sequence_bits[31:0] ^ {31'd0, inject};
        end

    // self-synchronising checker, each received bit against its own predecessors
    assign checked  = loopback ? generated : data;
    assign received = {checked, history};

    always_comb begin
        misses = '0;
        for (int i = 31; i < 63; i++)
            misses[i - 31] = received[i] ^ (prbs31 ? received[i - 31] ^ received[i - 28]
                                                 : received[i - 7] ^ received[i - 6]);
        miss_count = '0;
        for (int i = 0; i < 32; i++)
            miss_count = miss_count + 6'(misses[i]);
    end

    assign total = 17'(errors) + 17'(miss_count);

    // The first word after a clear, a mode change or an enable only fills the history.
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            history <= '0;
            primed  <= 1'b0;
            errors  <= '0;
        end else begin
            history <= checked[31:1];
            if (clear) begin
                primed <= 1'b0;
                errors <= '0;
            end else if (!enable || prbs31 != prbs31_last) begin
                primed <= 1'b0;
            end else begin
                primed <= 1'b1;
                if (primed) errors <= total[16] ? 16'hffff : total[15:0];
            end
        end

endmodule
