`timescale 1ns / 1ps

module fromb_ctrl_tb;

    localparam int  SETTLE_PERIODS = 256;
    // ready may rise once the last code written has been on the bank lines for this many samples
    localparam int  READY_STABLE = SETTLE_PERIODS - 2;
    localparam real VCM_IN = 2.2;
    localparam real TONE_PEAK = 0.2;
    localparam real CLOCK_HZ = 2.0e6;
    localparam real PI = 3.14159265358979323846;
    localparam real TONE_LIMIT_DB = 0.5;

    logic       clk = 1'b0;
    logic       rst_n = 1'b1;
    logic       fc_load = 1'b0;
    logic [1:0] fc_sel = 2'b00;
    logic [1:0] bank_join;
    logic [1:0] bank_park;
    logic       ready;
    real        vinp = VCM_IN;
    real        vinn = VCM_IN;
    real        voutp;
    real        voutn;

    fromb_ctrl dut (
        .clk(clk), .rst_n(rst_n), .fc_load(fc_load), .fc_sel(fc_sel),
        .bank_join(bank_join), .bank_park(bank_park), .ready(ready)
    );

    fromb_model model (
        .clk(clk), .vinp(vinp), .vinn(vinn), .bank_join(bank_join), .bank_park(bank_park),
        .voutp(voutp), .voutn(voutn)
    );

    // counts
    int failures_ready = 0;
    int failures_ready_drop = 0;
    int failures_ready_early = 0;
    int failures_banks = 0;
    int failures_overlap = 0;
    int failures_break_before_make = 0;
    int failures_mixed_code = 0;
    int failures_tone = 0;
    int unknowns = 0;
    int bench_errors = 0;
    int writes = 0;
    int loads = 0;
    int resets = 0;
    int clock_stops = 0;
    int tone_checks = 0;
    int checks = 0;
    int reported = 0;
    real tone_error_db_max = 0.0;
    real tone_gain_db [4];

    task automatic report(input string message);
        if (reported < 20)
            $display("%0d ns: %s (join %b park %b ready %b)", $time, message, bank_join, bank_park, ready);
        reported = reported + 1;
    endtask

    // random numbers, own generator so that every simulator draws the same sequence
    int unsigned random_state = 32'd20261223;

    function automatic int unsigned next_random(input int unsigned range);
        random_state = random_state * 32'd1664525 + 32'd1013904223;
        return (random_state >> 8) % range;
    endfunction

    // clock, stopped low between periods on request
    // Every edge lies on the 10 ns grid, and writes and resets fall 3 and 7 ns off it, so no stimulus
    // edge coincides with a clk edge, except the writes on a loading edge, which are placed on one.
    bit   clock_on = 1'b1;
    event sample;

    initial begin
        forever begin
            if (clock_on) begin
                clk = 1'b1;
                #250;
                clk = 1'b0;
                #240;
                ->sample;
                #10;
            end else begin
                #10;
            end
        end
    end

    // input tone
    real tone_hz = 100.0e3;
    real tone_start = 0.0;

    initial begin
        #5;
        forever begin
            vinp = VCM_IN + TONE_PEAK / 2.0 * $sin(2.0 * PI * tone_hz * ($realtime - tone_start) * 1.0e-9);
            vinn = VCM_IN - TONE_PEAK / 2.0 * $sin(2.0 * PI * tone_hz * ($realtime - tone_start) * 1.0e-9);
            #10;
        end
    end

    function automatic real cutoff_hz(input logic [1:0] value);
        return 100.0e3 / (1.0 + real'(value));
    endfunction

    // reference of the specified timing (Cutoff control, Writes): the pending flag, its two clk
    // stages, three samples of the holding register, the load and the settling count, edge by edge
    bit         ref_on = 1'b1;
    bit         flag_ref = 1'b1;
    bit         flag_meta_ref = 1'b0;
    bit         flag_sync_ref = 1'b0;
    logic [1:0] held_ref = 2'b00;
    logic [1:0] sample_ref [3] = '{2'b00, 2'b00, 2'b00};
    bit         taken_ref = 1'b0;
    logic [1:0] code_ref = 2'b00;
    logic [1:0] join_ref = 2'b00;
    logic [1:0] park_ref = 2'b11;
    int         count_ref = 0;
    bit         settled_ref = 1'b0;
    int         edges_after_release = 0;
    bit         reset_seen = 1'b0;

    // the same, with no mechanism: the last code written and the checks that it has been on the
    // bank lines for how many periods
    logic [1:0] last_code = 2'b00;
    int         lines_stable = 0;
    logic [3:0] allowed_codes = 4'b1111;

    task automatic reference_reset();
        flag_ref = 1'b1;
        flag_meta_ref = 1'b0;
        flag_sync_ref = 1'b0;
        held_ref = 2'b00;
        sample_ref = '{2'b00, 2'b00, 2'b00};
        taken_ref = 1'b0;
        code_ref = 2'b00;
        join_ref = 2'b00;
        park_ref = 2'b11;
        count_ref = 0;
        settled_ref = 1'b0;
        edges_after_release = 0;
    endtask

    // a settled state with the last code in force, after a case that the reference cannot time
    task automatic reference_settle();
        flag_ref = 1'b0;
        flag_meta_ref = 1'b0;
        flag_sync_ref = 1'b0;
        held_ref = last_code;
        sample_ref = '{last_code, last_code, last_code};
        taken_ref = 1'b0;
        code_ref = last_code;
        join_ref = last_code;
        park_ref = ~last_code;
        count_ref = SETTLE_PERIODS;
        settled_ref = 1'b1;
        ref_on = 1'b1;
    endtask

    always @(negedge rst_n) begin
        reference_reset();
        last_code = 2'b00;
        lines_stable = 0;
        reset_seen = 1'b1;
    end

    always @(posedge fc_load) begin
        if (rst_n) begin
            held_ref = fc_sel;
            flag_ref = 1'b1;
            last_code = fc_sel;
            lines_stable = 0;
            writes = writes + 1;
        end
    end

    always @(posedge clk) begin
        bit         load;
        bit         clear;
        logic [1:0] join_next;
        logic [1:0] park_next;
        if (rst_n) begin
            if (edges_after_release < 1000)
                edges_after_release = edges_after_release + 1;
            // the clk-domain registers leave reset two edges after its release
            if (edges_after_release > 2) begin
                load = taken_ref && !flag_sync_ref && sample_ref[1] == sample_ref[2];
                clear = flag_sync_ref && !fc_load;
                join_next = code_ref & ~park_ref;
                park_next = ~code_ref & ~join_ref;
                if (flag_sync_ref || taken_ref) begin
                    count_ref = 0;
                    settled_ref = 1'b0;
                end else if (!settled_ref) begin
                    if (count_ref == SETTLE_PERIODS - 1)
                        settled_ref = 1'b1;
                    count_ref = count_ref + 1;
                end
                if (load) begin
                    code_ref = sample_ref[2];
                    loads = loads + 1;
                end
                join_ref = join_next;
                park_ref = park_next;
                taken_ref = flag_sync_ref || (taken_ref && !load);
                sample_ref[2] = sample_ref[1];
                sample_ref[1] = sample_ref[0];
                sample_ref[0] = held_ref;
                flag_sync_ref = flag_meta_ref;
                flag_meta_ref = flag_ref;
                if (clear)
                    flag_ref = 1'b0;
            end
        end
    end

    function automatic logic ready_ref();
        return settled_ref && !flag_ref && !flag_sync_ref;
    endfunction

    // checks against the reference, the bank rules and the last code written
    logic [1:0] last_join = 2'b00;
    logic [1:0] last_park = 2'b11;
    bit         last_valid = 1'b0;

    // bit by bit, because Icarus reads $isunknown of a concatenation as unknown
    function automatic int unknown_bits(input logic [4:0] bits);
        int count = 0;
        for (int k = 0; k < 5; k++)
            if (bits[k] !== 1'b0 && bits[k] !== 1'b1)
                count = count + 1;
        return count;
    endfunction

    // whether the bank lines can belong to the code: each bank shows its bit, or both its
    // switches open while it changes
    function automatic bit lines_fit(input logic [1:0] value);
        for (int k = 0; k < 2; k++)
            if (!({bank_join[k], bank_park[k]} == {value[k], ~value[k]} || {bank_join[k], bank_park[k]} == 2'b00))
                return 1'b0;
        return 1'b1;
    endfunction

    task automatic check_outputs();
        bit fits = 1'b0;
        checks = checks + 1;
        if (!reset_seen)
            return;
        if (unknown_bits({bank_join, bank_park, ready}) != 0) begin
            unknowns = unknowns + unknown_bits({bank_join, bank_park, ready});
            report("unknown output");
            last_valid = 1'b0;
            return;
        end
        if ((bank_join & bank_park) != 2'b00) begin
            failures_overlap = failures_overlap + 1;
            report("bank joined and parked at once");
        end
        for (int c = 0; c < 4; c++)
            if (allowed_codes[c] && lines_fit(2'(c)))
                fits = 1'b1;
        if (!fits) begin
            failures_mixed_code = failures_mixed_code + 1;
            report($sformatf("bank lines show a code that was not written (allowed %b)", allowed_codes));
        end
        if (ready && rst_n && lines_stable < READY_STABLE) begin
            failures_ready_early = failures_ready_early + 1;
            report($sformatf("ready high after %0d periods of code %b on the bank lines", lines_stable, last_code));
        end
        if (ref_on) begin
            if (ready !== ready_ref()) begin
                failures_ready = failures_ready + 1;
                report($sformatf("ready is %b, expected %b (count %0d)", ready, ready_ref(), count_ref));
            end
            if (bank_join !== join_ref || bank_park !== park_ref) begin
                failures_banks = failures_banks + 1;
                report($sformatf("bank lines differ from join %b park %b", join_ref, park_ref));
            end
        end
        if (last_valid) begin
            for (int k = 0; k < 2; k++) begin
                if (bank_join[k] && !last_join[k] && (last_park[k] || bank_park[k])) begin
                    failures_break_before_make = failures_break_before_make + 1;
                    report($sformatf("bank %0d joined less than a period after its park opened", k));
                end
                if (bank_park[k] && !last_park[k] && (last_join[k] || bank_join[k])) begin
                    failures_break_before_make = failures_break_before_make + 1;
                    report($sformatf("bank %0d parked less than a period after its join opened", k));
                end
            end
        end
        last_join = bank_join;
        last_park = bank_park;
        last_valid = 1'b1;
    endtask

    // once a period: the periods for which the bank lines have shown the last code, then the checks
    always @(sample) begin
        if (rst_n && bank_join === last_code && bank_park === ~last_code)
            lines_stable = lines_stable + 1;
        else
            lines_stable = 0;
        check_outputs();
    end

    // ready falls as fc_load rises, with or without clk
    always @(posedge fc_load) begin
        #1;
        if (rst_n === 1'b1 && ready !== 1'b0) begin
            failures_ready_drop = failures_ready_drop + 1;
            report("ready still high 1 ns after fc_load rose");
        end
    end

    // ready rises only once the last code has been on the bank lines long enough, so that a
    // glitch between the samples is seen too
    always @(posedge ready) begin
        if (reset_seen && rst_n === 1'b1 && lines_stable < READY_STABLE - 1) begin
            failures_ready_early = failures_ready_early + 1;
            report($sformatf("ready rose after %0d periods of code %b on the bank lines", lines_stable, last_code));
        end
    end

    // An asynchronous reset opens the joins and closes the parks at once, so the break-before-make
    // rule is not applied across a reset.
    always @(negedge rst_n) begin
        #1;
        last_valid = 1'b0;
        check_outputs();
    end

    // stimulus tasks
    // delay of at least lead ns to the next time that lies offset ns past the 10 ns grid
    function automatic int grid_delay(input int lead, input int offset);
        return lead + (offset - int'(($time + lead) % 10) + 10) % 10;
    endfunction

    // one write: fc_sel valid from 10 ns before fc_load rises, 10 ns after the call, to 20 ns
    // after it falls; 70 ns in all
    task automatic strobe(input logic [1:0] value);
        fc_sel = value;
        #10;
        fc_load = 1'b1;
        #40;
        fc_load = 1'b0;
        #20;
        fc_sel = ~value;
    endtask

    task automatic follow_tone(input logic [1:0] value);
        tone_hz = cutoff_hz(value);
        tone_start = $realtime;
    endtask

    task automatic write_now(input logic [1:0] value);
        #(grid_delay(10, 3));
        strobe(value);
    endtask

    task automatic write_code(input logic [1:0] value);
        @(posedge clk);
        #(10 * (2 + next_random(20)));
        follow_tone(value);
        write_now(value);
    endtask

    // count writes, the k-th of code ck, whose fc_load rises rk ns after a rising clk edge, the
    // clock running (scalar ports, since Icarus takes no unpacked ones)
    task automatic write_burst(input int count, input logic [1:0] c0, input int r0, input logic [1:0] c1,
                               input int r1, input logic [1:0] c2, input int r2, input logic [1:0] c3,
                               input int r3);
        logic [1:0] values [4];
        int         rise_ns [4];
        longint     edge_time;
        values = '{c0, c1, c2, c3};
        rise_ns = '{r0, r1, r2, r3};
        @(posedge clk);
        edge_time = $time;
        follow_tone(values[count - 1]);
        for (int k = 0; k < count; k++) begin
            if (edge_time + rise_ns[k] - 10 < $time) begin
                bench_errors = bench_errors + 1;
                report("bench: writes of a burst overlap");
            end else begin
                #(edge_time + rise_ns[k] - 10 - $time);
            end
            strobe(values[k]);
        end
    endtask

    task automatic wait_periods(input int periods);
        repeat (periods) @(posedge clk);
    endtask

    // With the reference off, the logic's own ready ends the wait, and the reference takes the
    // settled state with the last code written.
    task automatic wait_ready();
        int waited = 0;
        while (!(ref_on ? ready_ref() : ready === 1'b1) && waited < 4 * SETTLE_PERIODS) begin
            @(posedge clk);
            waited = waited + 1;
        end
        if (!ref_on) begin
            if (ready !== 1'b1) begin
                failures_ready = failures_ready + 1;
                report("ready never rose after the write on the loading edge");
            end
            reference_settle();
        end else if (!ready_ref()) begin
            bench_errors = bench_errors + 1;
            report("bench: the reference never became ready");
        end
        @(sample);
    endtask

    task automatic assert_reset(input int low_ns);
        #(grid_delay(1, 7));
        rst_n = 1'b0;
        resets = resets + 1;
        #(grid_delay(low_ns, 7));
        rst_n = 1'b1;
    endtask

    task automatic stop_clock(input int stopped_ns);
        @(sample);
        clock_on = 1'b0;
        clock_stops = clock_stops + 1;
        repeat (stopped_ns / 1000) begin
            #1000;
            check_outputs();
        end
        clock_on = 1'b1;
    endtask

    // A write on a clk edge near the one that loads the previous write: on the loading edge
    // itself (early 0), or two or three edges before it (early 2 or 3), whose samples the load
    // compares. Its fc_load rises in the same instant as the clk edge, so its code reaches the
    // holding register on that edge. The first sample stage is then forced to a mix of the two
    // codes, as a metastable stage may resolve each bit its own way; held for two periods, it
    // is a stress beyond what one write can cause, two equal mixed samples in a row. With
    // late_flag the flag's first stage is forced low for a period, as if it resolved late. The
    // bank lines must show only the codes written, and the second code must be in force when
    // ready rises. The reference cannot tell on which edge the second write is seen, so it is
    // off from that write until ready rises.
    logic [1:0] mixed_sample;

    task automatic write_near_loading_edge(input logic [1:0] first, input logic [1:0] second, input int early,
                                           input int mixed_periods, input bit late_flag);
        longint edge_time;
        longint loading_edge;
        longint write_edge;
        @(posedge clk);
        edge_time = $time;
        allowed_codes = 4'b0000;
        allowed_codes[code_ref] = 1'b1;
        allowed_codes[first] = 1'b1;
        allowed_codes[second] = 1'b1;
        follow_tone(second);
        #3;
        strobe(first);
        // fc_load rose 13 ns after the edge, so the next edge is the first to see the flag and
        // the sixth loads the code
        loading_edge = edge_time + 6 * 500;
        write_edge = loading_edge - 500 * early;
        #(write_edge - 10 - $time);
        fc_sel = second;
        #9;
        // the first write is being taken, and on the loading edge itself its load is due
        if (!(taken_ref || flag_sync_ref) || (early == 0 && dut.load !== 1'b1)) begin
            bench_errors = bench_errors + 1;
            report("bench: the second write is not on the edge it is meant for");
        end
        #1;
        ref_on = 1'b0;
        fc_load = 1'b1;
        #1;
        mixed_sample = {second[1], first[0]};
        force dut.sel_meta = mixed_sample;
        if (late_flag)
            force dut.flag_meta = 1'b0;
        #39;
        fc_load = 1'b0;
        #20;
        fc_sel = ~second;
        #(write_edge + 490 - $time);
        release dut.flag_meta;
        #(write_edge + 500 * mixed_periods - 10 - $time);
        release dut.sel_meta;
        // With the flag seen late, a write two edges early puts the mixed sample in sel_sync on
        // the loading edge, where only the comparison of the two samples holds the load back,
        // and a write three edges early puts it in sel_last, where the flag holds it back.
        if (late_flag && early >= 2) begin
            #(loading_edge - 1 - $time);
            if (early == 2 ? dut.taken !== 1'b1 || dut.flag_sync !== 1'b0 || dut.sel_sync !== mixed_sample
                           : dut.flag_sync !== 1'b1 || dut.sel_last !== mixed_sample) begin
                bench_errors = bench_errors + 1;
                report("bench: the mixed sample is not where it is meant to be on the loading edge");
            end
        end
        wait_ready();
        allowed_codes = 4'b1111;
    endtask

    // tone at the code's cutoff, two tone periods read once a clk period after ready
    task automatic measure_tone(input logic [1:0] value);
        int  count = 2 * int'(CLOCK_HZ / cutoff_hz(value));
        real sum_sin = 0.0;
        real sum_cos = 0.0;
        real phase;
        real output_voltage;
        real gain_db;
        real error_db;
        if (tone_hz != cutoff_hz(value)) begin
            bench_errors = bench_errors + 1;
            report("bench: the tone does not follow the code");
        end
        repeat (count) begin
            @(sample);
            phase = 2.0 * PI * tone_hz * ($realtime - tone_start) * 1.0e-9;
            output_voltage = voutp - voutn;
            sum_sin = sum_sin + output_voltage * $sin(phase);
            sum_cos = sum_cos + output_voltage * $cos(phase);
        end
        gain_db = 20.0 * $log10($sqrt((2.0 * sum_sin / count) ** 2 + (2.0 * sum_cos / count) ** 2) / TONE_PEAK);
        tone_gain_db[value] = gain_db;
        tone_checks = tone_checks + 1;
        error_db = gain_db + 3.0103;
        if (error_db < 0.0)
            error_db = -error_db;
        if (error_db > tone_error_db_max)
            tone_error_db_max = error_db;
        if (error_db > TONE_LIMIT_DB) begin
            failures_tone = failures_tone + 1;
            report($sformatf("code %b: tone at %0.1f kHz reads %0.2f dB", value, tone_hz / 1.0e3, gain_db));
        end
    endtask

    task automatic write_and_measure(input logic [1:0] value);
        write_code(value);
        wait_ready();
        measure_tone(value);
    endtask

    // every transition of the code, rewrites included, from code 00
    logic [1:0] sequence_codes [16] = '{2'd0, 2'd1, 2'd0, 2'd2, 2'd0, 2'd3, 2'd1, 2'd1,
                                        2'd2, 2'd1, 2'd3, 2'd2, 2'd2, 2'd3, 2'd3, 2'd0};

    initial begin
        logic [1:0] first;
        logic [1:0] second;

        for (int k = 0; k < 4; k++)
            tone_gain_db[k] = 0.0;

        // power-up
        #1007;
        rst_n = 1'b0;
        #(grid_delay(2000, 7));
        rst_n = 1'b1;
        wait_ready();
        measure_tone(2'd0);

        for (int k = 0; k < 16; k++)
            write_and_measure(sequence_codes[k]);

        // rewrite of the same code during settling restarts the count
        write_code(2'd2);
        wait_periods(100);
        write_code(2'd2);
        wait_ready();
        measure_tone(2'd2);

        // 01 and 10 back and forth, three periods apart
        write_code(2'd1);
        wait_periods(3);
        write_code(2'd2);
        wait_periods(3);
        write_code(2'd1);
        wait_periods(3);
        write_code(2'd2);
        wait_ready();
        measure_tone(2'd2);
        write_and_measure(2'd1);
        write_and_measure(2'd2);

        // two writes 100 ns apart, the first 13 to 413 ns after a clk edge, so that the pair
        // falls inside one period or across an edge: the second code is in force
        for (int k = 0; k < 5; k++) begin
            first = 2'(next_random(4));
            second = first ^ 2'(1 + next_random(3));
            write_burst(2, first, 13 + 100 * k, second, 113 + 100 * k, 2'd0, 0, 2'd0, 0);
            wait_ready();
            measure_tone(second);
        end

        // two writes inside one clk period, and four
        write_burst(2, 2'd3, 13, 2'd1, 413, 2'd0, 0, 2'd0, 0);
        wait_ready();
        measure_tone(2'd1);
        write_burst(4, 2'd2, 13, 2'd0, 113, 2'd3, 213, 2'd2, 313);
        wait_ready();
        measure_tone(2'd2);
        write_burst(4, 2'd1, 83, 2'd3, 183, 2'd0, 283, 2'd3, 383);
        wait_ready();
        measure_tone(2'd3);

        // a second write 0 to 7 periods after the first, 250 ns off its phase: before the flag is
        // seen, while it is cleared, while the load waits, and after the load
        for (int k = 0; k < 8; k++) begin
            first = 2'(next_random(4));
            second = first ^ 2'(1 + next_random(3));
            write_burst(2, first, 13, second, 263 + 500 * k, 2'd0, 0, 2'd0, 0);
            wait_ready();
            measure_tone(second);
        end

        // writes on the loading edge of the write before and two and three edges before it,
        // with one or two mixed samples and with the flag seen late
        write_and_measure(2'd2);
        write_near_loading_edge(2'd1, 2'd2, 0, 1, 1'b0);
        measure_tone(2'd2);
        write_near_loading_edge(2'd1, 2'd2, 0, 2, 1'b1);
        measure_tone(2'd2);
        write_and_measure(2'd0);
        write_near_loading_edge(2'd3, 2'd0, 2, 1, 1'b1);
        measure_tone(2'd0);
        write_near_loading_edge(2'd3, 2'd0, 2, 2, 1'b0);
        measure_tone(2'd0);
        write_near_loading_edge(2'd2, 2'd1, 3, 1, 1'b1);
        measure_tone(2'd1);

        // reset while settling
        write_code(2'd3);
        wait_periods(100);
        follow_tone(2'd0);
        assert_reset(1500);
        wait_ready();
        measure_tone(2'd0);

        // reset in the middle of a bank change, between park opening and join closing
        write_code(2'd3);
        wait_periods(7);
        #100;
        follow_tone(2'd0);
        assert_reset(20);
        wait_ready();
        measure_tone(2'd0);

        // write right after reset release, taken once the synchroniser is out of reset
        write_and_measure(2'd1);
        assert_reset(700);
        follow_tone(2'd3);
        #50;
        write_now(2'd3);
        wait_ready();
        measure_tone(2'd3);

        // clock stop while settling, count resumes where it stopped
        write_code(2'd0);
        wait_periods(50);
        stop_clock(20000);
        wait_ready();
        measure_tone(2'd0);

        // clock stop between park opening and join closing
        write_code(2'd3);
        wait_periods(7);
        stop_clock(5000);
        wait_ready();
        measure_tone(2'd3);

        // one write while the clock is stopped
        @(sample);
        clock_on = 1'b0;
        clock_stops = clock_stops + 1;
        #3000;
        follow_tone(2'd1);
        write_now(2'd1);
        #3000;
        check_outputs();
        clock_on = 1'b1;
        wait_ready();
        measure_tone(2'd1);

        // three writes while the clock is stopped, checked every microsecond: ready falls at the
        // first and stays low, and the last code is in force once the clock runs
        @(sample);
        clock_on = 1'b0;
        clock_stops = clock_stops + 1;
        #2000;
        follow_tone(2'd2);
        write_now(2'd3);
        #1000;
        check_outputs();
        write_now(2'd0);
        #100;
        write_now(2'd2);
        repeat (3) begin
            #1000;
            check_outputs();
        end
        clock_on = 1'b1;
        wait_ready();
        measure_tone(2'd2);

        // clock stopped once a write's flag is seen, and once it is cleared with the load still to
        // come, then a write of another code: the last code is in force once the clock runs
        for (int k = 2; k < 6; k += 3) begin
            first = 2'(next_random(4));
            second = first ^ 2'(1 + next_random(3));
            write_burst(1, first, 13, 2'd0, 0, 2'd0, 0, 2'd0, 0);
            follow_tone(second);
            wait_periods(k);
            @(sample);
            clock_on = 1'b0;
            clock_stops = clock_stops + 1;
            #1000;
            check_outputs();
            write_now(second);
            #2000;
            check_outputs();
            clock_on = 1'b1;
            wait_ready();
            measure_tone(second);
        end

        // reset asserted and released with the clock stopped
        @(sample);
        clock_on = 1'b0;
        clock_stops = clock_stops + 1;
        #2000;
        follow_tone(2'd0);
        assert_reset(2000);
        #2000;
        check_outputs();
        clock_on = 1'b1;
        wait_ready();
        measure_tone(2'd0);

        // writes at random phases
        for (int k = 0; k < 8; k++)
            write_and_measure(2'(next_random(4)));

        wait_periods(4);
        $display("writes = %0d", writes);
        $display("loads = %0d", loads);
        $display("resets = %0d", resets);
        $display("clock_stops = %0d", clock_stops);
        $display("checks = %0d", checks);
        $display("tone_checks = %0d", tone_checks);
        for (int k = 0; k < 4; k++)
            $display("tone_gain_db_code%0d = %0.6f", k, tone_gain_db[k]);
        $display("tone_error_db_max = %0.6f", tone_error_db_max);
        $display("failures_ready = %0d", failures_ready);
        $display("failures_ready_drop = %0d", failures_ready_drop);
        $display("failures_ready_early = %0d", failures_ready_early);
        $display("failures_banks = %0d", failures_banks);
        $display("failures_overlap = %0d", failures_overlap);
        $display("failures_break_before_make = %0d", failures_break_before_make);
        $display("failures_mixed_code = %0d", failures_mixed_code);
        $display("failures_tone = %0d", failures_tone);
        $display("bench_errors = %0d", bench_errors);
        $display("unknowns = %0d", unknowns);
        $display("failures = %0d", failures_ready + failures_ready_drop + failures_ready_early + failures_banks
                 + failures_overlap + failures_break_before_make + failures_mixed_code + failures_tone
                 + bench_errors + unknowns);
        $display("bench finished");
        $finish;
    end

endmodule
