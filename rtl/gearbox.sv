module gearbox (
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
    output logic        rst500_n,
    output logic [31:0] word_data,
    output logic [31:0] word_edge,
    output logic [7:0]  sample0,
    output logic [7:0]  sample1
);

    logic [1:0]  sync2g;
    logic        rst2g_n;
    logic [1:0]  phase;
    logic        word_start;
    logic        take0;
    logic        take1;
    logic [23:0] data_bytes;
    logic [23:0] edge_bytes;
    logic [7:0]  slot0;
    logic [7:0]  slot1;
    logic [7:0]  slot0_next;
    logic [7:0]  slot1_next;
    logic [7:0]  sample;
    logic [31:0] held_data;
    logic [31:0] held_edge;
    logic [7:0]  held0;
    logic [7:0]  held1;
    logic [1:0]  sync500;

    // reset release on clk2g
    always_ff @(posedge clk2g or negedge rst_n)
        if (!rst_n) sync2g <= '0;
        else        sync2g <= {sync2g[0], 1'b1};

    assign rst2g_n = sync2g[1];

    // word clock
    always_ff @(posedge clk2g or negedge rst2g_n)
        if (!rst2g_n) phase <= '0;
        else          phase <= phase + 2'd1;

    assign clk500 = phase[1];

    // comparator sample slots, first two of a word. cma_chop marks a strobe on which the
    // tap-sign comparators had their inputs swapped, so cma_sx is inverted back before any use
    assign sample = {1'b1, cma_d, cma_hi, cma_lo, cma_sx ^ {4{cma_chop}}};

    assign word_start = phase == 2'd0;
    assign take0      = cma_valid && (word_start || !slot0[7]);
    assign take1      = cma_valid && !word_start && slot0[7] && !slot1[7];
    assign slot0_next = take0 ? sample : word_start ? 8'd0 : slot0;
    assign slot1_next = take1 ? sample : word_start ? 8'd0 : slot1;

    // byte assembly
    always_ff @(posedge clk2g or negedge rst2g_n)
        if (!rst2g_n) begin
            data_bytes <= '0;
            edge_bytes <= '0;
            slot0      <= '0;
            slot1      <= '0;
        end else begin
            data_bytes <= {d, data_bytes[23:8]};
            edge_bytes <= {e, edge_bytes[23:8]};
            slot0      <= slot0_next;
            slot1      <= slot1_next;
        end

    // The held word changes on the clk2g edge that ends phase 3, two clk2g cycles
    // from the clk500 rising edge on either side, so clk500 takes it without a synchroniser.
    always_ff @(posedge clk2g or negedge rst2g_n)
        if (!rst2g_n) begin
            held_data <= '0;
            held_edge <= '0;
            held0     <= '0;
            held1     <= '0;
        end else if (phase == 2'd3) begin
            held_data <= {d, data_bytes};
            held_edge <= {e, edge_bytes};
            held0     <= slot0_next;
            held1     <= slot1_next;
        end

    // reset release on clk500
    always_ff @(posedge clk500 or negedge rst2g_n)
        if (!rst2g_n) sync500 <= '0;
        else        sync500 <= {sync500[0], 1'b1};

    assign rst500_n = sync500[1];

    // word on clk500
    always_ff @(posedge clk500 or negedge rst500_n)
        if (!rst500_n) begin
            word_data <= '0;
            word_edge <= '0;
            sample0   <= '0;
            sample1   <= '0;
        end else begin
            word_data <= held_data;
            word_edge <= held_edge;
            sample0   <= held0;
            sample1   <= held1;
        end

endmodule
