module seq (
    input  logic               clk,
    input  logic               rst_n,
    input  logic               restart,
    input  logic signed [6:0]  votes,
    input  logic [5:0]         transitions,
    input  logic signed [15:0] frequency,
    input  logic [19:0]        codes,
    input  logic [7:0]         sample0,
    input  logic [7:0]         sample1,
    input  logic [15:0]        cdr_timeout,
    input  logic [15:0]        cma_timeout,
    input  logic               eye_check,
    input  logic [9:0]         eye_allowed,
    output logic [2:0]         state,
    output logic               cdr_locked,
    output logic               locked,
    output logic               failed,
    output logic [2:0]         cause,
    output logic               hold,
    output logic               load,
    output logic               halve
);

    localparam logic [2:0] START   = 3'd0;
    localparam logic [2:0] ACQUIRE = 3'd1;
    localparam logic [2:0] ADAPT   = 3'd2;
    localparam logic [2:0] LOCK    = 3'd3;
    localparam logic [2:0] FAIL    = 3'd4;
    localparam logic [2:0] CHECK   = 3'd5;

    localparam logic [2:0] NONE        = 3'd0;
    localparam logic [2:0] NO_SIGNAL   = 3'd1;
    localparam logic [2:0] CDR_EXPIRED = 3'd2;
    localparam logic [2:0] CMA_EXPIRED = 3'd3;
    localparam logic [2:0] TAP_RAIL    = 3'd4;
    localparam logic [2:0] CLOSED_EYE  = 3'd5;

    // The frequency integrator may move 512 LSB (2^-7 step a word) over a window, and must
    // be off its limits, because a loop that slips cycles at a rail balances its votes too.
    // A window also needs a transition a word, because two stray transitions can cancel.
    localparam int FREQUENCY_WINDOW = 512;
    localparam int CDR_WINDOW       = 256;
    localparam int SAMPLE_WINDOW    = 2048;
    localparam int HITS_LOW         = 205;
    localparam int HITS_HIGH        = 1843;
    // A data-path offset at s splits the hits between the two comparators unevenly, so each is
    // only held to having fired at all: one comparator silent is the drift of a tap-sign offset.
    localparam int FIRING_LOW       = 8;
    // samples show the halved level only after the output bank, the DAC and the gearbox
    localparam int CHECK_SKIP       = 16;
    localparam int CHECK_WINDOW     = 1024;

    logic [7:0]         cdr_words;
    logic signed [14:0] vote_total;
    logic [13:0]        transition_total;
    logic signed [15:0] frequency_start;
    logic               quiet;
    logic signed [14:0] vote_sum;
    logic [14:0]        vote_size;
    logic [13:0]        transition_sum;
    logic signed [16:0] frequency_move;
    logic               cdr_window_end;
    logic               cdr_window_locked;
    logic               quiet_now;

    logic [11:0]        sample_count;
    logic [11:0]        hit_count;
    logic [11:0]        high_count;
    logic [11:0]        low_count;
    logic signed [21:0] excess;
    logic [11:0]        sample_sum;
    logic [11:0]        hit_sum;
    logic [11:0]        high_sum;
    logic [11:0]        low_sum;
    logic signed [21:0] excess_sum;
    logic [1:0]         samples_now;
    logic [1:0]         hits_now;
    logic [1:0]         highs_now;
    logic [1:0]         lows_now;
    logic               cma_window_end;
    logic               sparse;
    logic               sparse_now;
    logic               few_hits;
    logic               few_hits_now;
    logic               short_of_transitions;
    logic [3:0]         steady;
    logic [3:0]         clear_of_rail;
    logic [3:0]         at_rail;
    logic               lane_ok;

    logic [10:0]        check_count;
    logic [10:0]        inside_count;
    logic [10:0]        second_place;
    logic [10:0]        check_sum;
    logic [10:0]        inside_sum;
    logic [1:0]         inside_now;
    logic               check_end;
    logic               eye_open;

    logic [15:0]        phase_words;
    logic [16:0]        elapsed;
    logic               cdr_expired;
    logic               cma_expired;
    logic               entering;
    logic [2:0]         expired_cause;

    // CDR windows of 256 words
    assign vote_sum          = vote_total + 15'(votes);
    assign vote_size         = vote_sum < 0 ? 15'(-vote_sum) : 15'(vote_sum);
    assign transition_sum    = transition_total + 14'(transitions);
    assign frequency_move    = 17'(frequency) - 17'(frequency_start);
    assign cdr_window_end    = cdr_words == 8'd255;
    assign cdr_window_locked = transition_sum >= 14'(CDR_WINDOW)
                            && 17'(vote_size) * 8 < 17'(transition_sum)
                            && frequency_move <= FREQUENCY_WINDOW && frequency_move >= -FREQUENCY_WINDOW
                            && frequency != 16'sd32767 && frequency != -16'sd32767;
    assign quiet_now         = cdr_window_end ? transition_sum < 14'(CDR_WINDOW) : quiet;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            cdr_words        <= '0;
            vote_total       <= '0;
            transition_total <= '0;
            frequency_start  <= '0;
            cdr_locked       <= 1'b0;
            quiet            <= 1'b1;
        end else if (state == START) begin
            cdr_words        <= '0;
            vote_total       <= '0;
            transition_total <= '0;
            frequency_start  <= frequency;
            cdr_locked       <= 1'b0;
            quiet            <= 1'b1;
        end else if (cdr_window_end) begin
            cdr_words        <= '0;
            vote_total       <= '0;
            transition_total <= '0;
            frequency_start  <= frequency;
            cdr_locked       <= cdr_window_locked;
            quiet            <= quiet_now;
        end else begin
            cdr_words        <= cdr_words + 8'd1;
            vote_total       <= vote_sum;
            transition_total <= transition_sum;
        end

    // CMA windows of 2048 comparator samples
    assign samples_now    = 2'(sample0[7]) + 2'(sample1[7]);
    assign hits_now       = 2'(sample0[7] && (sample0[5] || sample0[4]))
                          + 2'(sample1[7] && (sample1[5] || sample1[4]));
    assign highs_now      = 2'(sample0[7] && sample0[5]) + 2'(sample1[7] && sample1[5]);
    assign lows_now       = 2'(sample0[7] && sample0[4]) + 2'(sample1[7] && sample1[4]);
    assign sample_sum     = sample_count + 12'(samples_now);
    assign hit_sum        = hit_count + 12'(hits_now);
    assign high_sum       = high_count + 12'(highs_now);
    assign low_sum        = low_count + 12'(lows_now);
    assign excess_sum     = excess + 22'(transitions) - 22'sd1;
    assign cma_window_end = sample_sum >= 12'(SAMPLE_WINDOW);
    assign sparse_now     = cma_window_end ? excess_sum < 0 : sparse;
    assign few_hits_now   = cma_window_end ? hit_sum < 12'(HITS_LOW) : few_hits;
    assign entering       = state == ACQUIRE && cdr_window_end && cdr_window_locked;

    for (genvar k = 0; k < 4; k++) begin : range_loop
        logic signed [4:0] code;
        logic signed [4:0] highest;
        logic signed [4:0] lowest;
        logic signed [4:0] highest_now;
        logic signed [4:0] lowest_now;

        assign code        = codes[5*k +: 5];
        assign highest_now = code > highest ? code : highest;
        assign lowest_now  = code < lowest ? code : lowest;
        assign steady[k]        = 6'(highest_now) - 6'(lowest_now) <= 6'sd1;
        assign clear_of_rail[k] = highest_now != 5'sd15 && lowest_now != -5'sd15;
        assign at_rail[k]       = code == 5'sd15 || code == -5'sd15;

        always_ff @(posedge clk or negedge rst_n)
            if (!rst_n) begin
                highest <= '0;
                lowest  <= '0;
            end else if (entering || cma_window_end || state != ADAPT) begin
                highest <= code;
                lowest  <= code;
            end else begin
                highest <= highest_now;
                lowest  <= lowest_now;
            end
    end

    assign lane_ok = cdr_locked && &steady && &clear_of_rail && excess_sum >= 0
                  && hit_sum >= 12'(HITS_LOW) && hit_sum <= 12'(HITS_HIGH)
                  && high_sum >= 12'(FIRING_LOW) && low_sum >= 12'(FIRING_LOW);

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            sample_count   <= '0;
            hit_count      <= '0;
            high_count     <= '0;
            low_count      <= '0;
            excess         <= '0;
            sparse         <= 1'b0;
            few_hits       <= 1'b1;
        end else if (state != ADAPT || cma_window_end) begin
            sample_count   <= '0;
            hit_count      <= '0;
            high_count     <= '0;
            low_count      <= '0;
            excess         <= '0;
            sparse         <= state == ADAPT && sparse_now;
            few_hits       <= state != ADAPT || few_hits_now;
        end else begin
            sample_count   <= sample_sum;
            hit_count      <= hit_sum;
            high_count     <= high_sum;
            low_count      <= low_sum;
            excess         <= excess_sum;
        end

    // inner eye at half the level
    function automatic logic in_eye(input logic [10:0] place, input logic [7:0] sample);
        return sample[7] && !sample[5] && !sample[4]
            && place >= 11'(CHECK_SKIP) && place < 11'(CHECK_SKIP + CHECK_WINDOW);
    endfunction

    assign second_place = check_count + 11'(sample0[7]);
    assign inside_now   = 2'(in_eye(check_count, sample0)) + 2'(in_eye(second_place, sample1));
    assign check_sum    = check_count + 11'(samples_now);
    assign inside_sum   = inside_count + 11'(inside_now);
    assign check_end    = check_sum >= 11'(CHECK_SKIP + CHECK_WINDOW);
    assign eye_open     = inside_sum <= 11'(eye_allowed);

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            check_count  <= '0;
            inside_count <= '0;
        end else if (state != CHECK || check_end) begin
            check_count  <= '0;
            inside_count <= '0;
        end else begin
            check_count  <= check_sum;
            inside_count <= inside_sum;
        end

    // no signal outranks a tap at a rail, because on a dead line the constant error sign drives
    // the taps towards their rails until the code-sum limit holds them. it needs the modulus
    // comparators quiet too, because taps that adapt towards zero (a modulus of zero) also
    // starve the transitions while the signal is there. until a window ends, no hit has been seen
    assign short_of_transitions = (quiet_now || sparse_now) && few_hits_now;
    assign expired_cause        = short_of_transitions ? NO_SIGNAL : |at_rail ? TAP_RAIL : CMA_EXPIRED;

    // time-outs, counted in words from the start of each phase
    assign elapsed     = 17'(phase_words) + 17'd1;
    assign cdr_expired = elapsed >= 17'(cdr_timeout);
    assign cma_expired = elapsed >= 17'(cma_timeout);

    // bring-up sequence
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            state       <= START;
            phase_words <= '0;
            locked      <= 1'b0;
            failed      <= 1'b0;
            cause       <= NONE;
        end else if (restart) begin
            state       <= START;
            phase_words <= '0;
            locked      <= 1'b0;
            failed      <= 1'b0;
            cause       <= NONE;
        end else begin
            phase_words <= phase_words == 16'hffff ? phase_words : phase_words + 16'd1;
            case (state)
                START: begin
                    state       <= ACQUIRE;
                    phase_words <= '0;
                end
                ACQUIRE:
                    if (entering) begin
                        state       <= ADAPT;
                        phase_words <= '0;
                    end else if (cdr_expired) begin
                        state  <= FAIL;
                        failed <= 1'b1;
                        cause  <= quiet_now ? NO_SIGNAL : CDR_EXPIRED;
                    end
                ADAPT:
                    if (cma_window_end && lane_ok && eye_check) begin
                        state <= CHECK;
                    end else if (cma_window_end && lane_ok) begin
                        state  <= LOCK;
                        locked <= 1'b1;
                    end else if (cma_expired) begin
                        state  <= FAIL;
                        failed <= 1'b1;
                        cause  <= expired_cause;
                    end
                // the CMA time-out runs on through CHECK, and a CDR that lost lock during the
                // check sends the lane back to ADAPT, because its samples say nothing of the eye
                CHECK:
                    if (check_end && cdr_locked && eye_open) begin
                        state  <= LOCK;
                        locked <= 1'b1;
                    end else if (check_end && cdr_locked) begin
                        state  <= FAIL;
                        failed <= 1'b1;
                        cause  <= CLOSED_EYE;
                    end else if (cma_expired) begin
                        state  <= FAIL;
                        failed <= 1'b1;
                        cause  <= expired_cause;
                    end else if (check_end) begin
                        state <= ADAPT;
                    end
                default: ;
            endcase
        end

    assign hold  = state != ADAPT && state != LOCK;
    assign load  = state == START;
    assign halve = state == CHECK;

endmodule
