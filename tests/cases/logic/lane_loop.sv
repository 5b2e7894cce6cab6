`timescale 1ps / 1ps

module lane_loop;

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

    localparam int BITS = 1 << 20;

    logic        sent [0:BITS-1];
    real         ppm = 0.0;
    real         start = 0.0;
    real         jitter = 1.0;
    real         postcursor = 0.5;
    real         modulus = 0.8;
    real         noise = 0.05;
    int          words = 8000;
    int          cdr_timeout = 4096;
    int          cma_timeout = 16384;
    int          eye_check = 1;
    int          eye_allowed = 64;
    int          chop = 1;
    int          quiet = 0;
    int          edges_early = 0;
    int          flipped_words = 0;
    int          seed = 1;
    int          trace = 0;
    real         received_phase = 0.0;
    real         sent_phase;
    int          bytes = 0;
    int          code_last = 0;
    int          jumps = 0;
    int          held_moves = 0;
    int          lock_word = -1;
    int          code_low = 64;
    int          code_high = -1;
    logic        strobe_chop = 1'b0;
    logic [2:0]  state_last = '0;
    logic [19:0] taps_checked;
    logic [19:0] taps_failed;
    int          check_words = 0;
    int          check_seen = 0;
    int          check_mod_low = 32;
    int          check_mod_high = -1;
    int          check_moves = 0;
    int          check_inside = -1;
    int          fail_word = -1;
    int          failed_moves = 0;
    int          sum_limit = -1;
    int          code_sum = 0;
    int          code_sum_max = 0;
    logic [15:0] status;
    logic [15:0] prbs_errors;

    lane_logic dut (.*);

    always #250 clk2g = ~clk2g;

    function automatic int decode(input logic [15:0] therm, input logic [3:0] quad);
        int ones = $countones(therm);
        int quadrant = quad[0] ? 0 : quad[1] ? 1 : quad[2] ? 2 : 3;
        if ($countones(quad) != 1) return -1;
        return 16 * quadrant + ((quadrant % 2 == 0) ? ones : 16 - ones);
    endfunction

    function automatic real weight(input logic [4:0] tap);
        return (tap[4] ? -1.0 : 1.0) * tap[3:0] / 15.0;
    endfunction

    function automatic real symbol(input int index);
        return sent[index] ? 1.0 : -1.0;
    endfunction

    // equaliser input, with one postcursor
    function automatic real line(input int index);
        return symbol(index) + postcursor * symbol(index - 1);
    endfunction

    // bit of the transmitter seen at a time in code steps, 32 to the UI
    function automatic logic seen(input real time_steps);
        int index = $rtoi($floor((time_steps - sent_phase + 16.0) / 32.0)) + 64;
        if (quiet) return 1'b0;
        return sent[index];
    endfunction

    // the lane, one byte a clk2g cycle from the codes on the lines
    always @(negedge clk2g) begin
        int   code;
        int   step;
        int   index;
        real  sample_time;
        real  x [0:3];
        real  y;
        real  level;
        logic [4:0] taps [0:3];

        code = decode(pid_therm, pid_quad);
        step = (code - code_last + 64) % 64;
        if (step == 1)       received_phase += 1.0;
        else if (step == 63) received_phase -= 1.0;
        else if (step != 0 || decode(pie_therm, pie_quad) != (code + 16) % 64) jumps++;
        code_last = code;

        for (int i = 0; i < 8; i++) begin
            sample_time = 32.0 * (8 * bytes + i) + received_phase;
            sent_phase  = start + ppm * 1.0e-6 * 32.0 * (8 * bytes + i);
            d[i] = seen(sample_time);
            e[i] = edges_early ? d[i] : seen(sample_time + 16.0 + jitter * $dist_normal(seed, 0, 1000) / 1000.0);
        end

        // bit errors in the first words, as an unequalised eye makes them
        if (bytes < 4 * flipped_words && bytes % 4 == 1) d[3] = ~d[3];

        cma_valid = bytes % 2 == 0;
        index = $rtoi($floor((32.0 * 8 * bytes + received_phase - sent_phase + 16.0) / 32.0)) + 64;
        taps = '{tap0, tap1, tap2, tap3};
        y = 0.0;
        for (int k = 0; k < 4; k++) begin
            x[k] = line(index - k);
            y += weight(taps[k]) * x[k];
        end
        y += noise * $dist_normal(seed, 0, 1000) / 1000.0;

        // modulus is the comparators' level at the reset code of 14, and the sign comparators
        // swap their inputs on every other strobe
        level    = modulus * mod / 14.0;
        cma_d    = quiet ? 1'b0 : y > 0.0;
        cma_hi   = quiet ? 1'b0 : y > level;
        cma_lo   = quiet ? 1'b0 : y < -level;
        if (cma_valid && chop) strobe_chop = ~strobe_chop;
        cma_chop = strobe_chop;
        for (int k = 0; k < 4; k++) cma_sx[k] = (quiet ? 1'b0 : x[k] > 0.0) ^ cma_chop;
        bytes++;
    end

    task automatic write(input logic [5:0] address, input logic [15:0] value);
        @(negedge clk500);
        reg_addr  = address;
        reg_wdata = value;
        reg_we    = 1'b1;
        @(negedge clk500);
        reg_we    = 1'b0;
        reg_addr  = 6'h10;
    endtask

    initial begin
        logic [30:0] state;
        void'($value$plusargs("ppm=%f", ppm));
        void'($value$plusargs("start=%f", start));
        void'($value$plusargs("jitter=%f", jitter));
        void'($value$plusargs("postcursor=%f", postcursor));
        void'($value$plusargs("modulus=%f", modulus));
        void'($value$plusargs("noise=%f", noise));
        void'($value$plusargs("words=%d", words));
        void'($value$plusargs("cdr_timeout=%d", cdr_timeout));
        void'($value$plusargs("cma_timeout=%d", cma_timeout));
        void'($value$plusargs("eye_check=%d", eye_check));
        void'($value$plusargs("eye_allowed=%d", eye_allowed));
        void'($value$plusargs("chop=%d", chop));
        void'($value$plusargs("quiet=%d", quiet));
        void'($value$plusargs("edges_early=%d", edges_early));
        void'($value$plusargs("flipped_words=%d", flipped_words));
        void'($value$plusargs("seed=%d", seed));
        void'($value$plusargs("trace=%d", trace));
        void'($value$plusargs("sum_limit=%d", sum_limit));

        // PRBS31 traffic
        state = '1;
        for (int i = 0; i < BITS; i++) begin
            sent[i] = state[30] ^ state[27];
            state   = {state[29:0], sent[i]};
        end

        repeat (4) @(negedge clk2g);
        rst_n = 1'b1;
        repeat (4) @(negedge clk500);
        write(6'h07, 16'(cdr_timeout));
        write(6'h08, 16'(cma_timeout));
        write(6'h0c, {eye_check[0], 5'd0, 10'(eye_allowed)});
        if (sum_limit >= 0) write(6'h0d, 16'(sum_limit));
        for (int word = 0; word < words; word++) begin
            @(posedge clk500);
            #1;
            if (locked && lock_word < 0) lock_word = word;
            if (dut.seq.state == 3'd1 && {tap0, tap1, tap2, tap3} != {5'd12, 5'd0, 5'd0, 5'd0}) held_moves++;
            code_sum = int'(tap0[3:0]) + int'(tap1[3:0]) + int'(tap2[3:0]) + int'(tap3[3:0]);
            code_sum_max = code_sum > code_sum_max ? code_sum : code_sum_max;
            if (dut.seq.state == 3'd2 || locked) begin
                code_low  = code_last < code_low ? code_last : code_low;
                code_high = code_last > code_high ? code_last : code_high;
            end

            // modulus lines and taps during the inner-eye check, a word behind the state
            if (dut.seq.state == 3'd5) check_words++;
            if (dut.seq.state == 3'd5 && dut.seq.check_end) check_inside = dut.seq.inside_sum;
            if (state_last == 3'd5) begin
                if (check_seen++ == 0) taps_checked = {tap3, tap2, tap1, tap0};
                check_mod_low  = int'(mod) < check_mod_low ? int'(mod) : check_mod_low;
                check_mod_high = int'(mod) > check_mod_high ? int'(mod) : check_mod_high;
                if ({tap3, tap2, tap1, tap0} != taps_checked) check_moves++;
            end
            state_last = dut.seq.state;

            if (failed && fail_word < 0) begin
                fail_word = word;
                taps_failed = {tap3, tap2, tap1, tap0};
            end
            if (fail_word >= 0 && {tap3, tap2, tap1, tap0} != taps_failed) failed_moves++;

            if (trace && word % 256 == 0)
                $display("word %0d state %0d cdr_locked %0d frequency %0d code %0d taps %h %h %h %h",
                         word, dut.seq.state, dut.seq.cdr_locked, dut.frequency, code_last,
                         tap0, tap1, tap2, tap3);
            if ((fail_word >= 0 && word >= fail_word + 64) || (lock_word >= 0 && word >= lock_word + 512)) break;
        end
        @(negedge clk500);
        reg_addr = 6'h0a;
        #1;
        prbs_errors = reg_rdata;
        reg_addr = 6'h10;
        #1;
        status = reg_rdata;
        $display("result locked %0d failed %0d cause %0d lock_word %0d jumps %0d held_moves %0d errors %0d",
                 locked, failed, cause, lock_word, jumps, held_moves, prbs_errors,
                 " code %0d tap0 %h tap1 %h tap2 %h tap3 %h", code_last, tap0, tap1, tap2, tap3,
                 " mod %0d check_words %0d check_mod_low %0d check_mod_high %0d check_moves %0d",
                 mod, check_words, check_mod_low, check_mod_high, check_moves,
                 " check_inside %0d failed_moves %0d", check_inside, failed_moves,
                 " code_sum_max %0d sum_bound %0d", code_sum_max, status[6]);
        $finish;
    end

endmodule
