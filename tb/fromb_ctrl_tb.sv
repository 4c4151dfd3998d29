`timescale 1ns / 1ps

module fromb_ctrl_tb;

    localparam int  SETTLE_PERIODS = 256;
    localparam int  SYNC_EDGES = 3;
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
    int failures_banks = 0;
    int failures_overlap = 0;
    int failures_break_before_make = 0;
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
    // edge ever coincides with a clk edge.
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

    // reference of the specified timing
    logic [1:0] held_ref = 2'b00;
    logic [1:0] code_ref = 2'b00;
    logic [1:0] code_old = 2'b00;
    int         pending = 0;
    int         edges_after_release = 0;
    int         edges_since_load = 1000;
    int         settle_edges = -1;
    bit         reset_seen = 1'b0;

    always @(negedge rst_n) begin
        held_ref = 2'b00;
        code_ref = 2'b00;
        code_old = 2'b00;
        pending = 0;
        edges_after_release = 0;
        edges_since_load = 1000;
        settle_edges = -1;
        reset_seen = 1'b1;
    end

    always @(posedge fc_load) begin
        if (rst_n) begin
            if (pending != 0) begin
                bench_errors = bench_errors + 1;
                report("bench: write before the previous one was loaded");
            end
            held_ref = fc_sel;
            pending = SYNC_EDGES;
            writes = writes + 1;
        end
    end

    always @(posedge clk) begin
        if (rst_n) begin
            if (edges_after_release < 1000)
                edges_after_release = edges_after_release + 1;
            if (edges_after_release == 2) begin
                settle_edges = 0;
            end else if (edges_after_release > 2) begin
                if (settle_edges >= 0 && settle_edges < 100000)
                    settle_edges = settle_edges + 1;
                if (edges_since_load < 1000)
                    edges_since_load = edges_since_load + 1;
                if (pending > 0) begin
                    pending = pending - 1;
                    if (pending == 0) begin
                        code_old = code_ref;
                        code_ref = held_ref;
                        edges_since_load = 0;
                        settle_edges = 0;
                        loads = loads + 1;
                    end
                end
            end
        end
    end

    function automatic logic [1:0] join_ref();
        logic [1:0] value;
        for (int k = 0; k < 2; k++) begin
            if (edges_since_load == 0)
                value[k] = code_old[k];
            else if (edges_since_load == 1 && code_old[k] != code_ref[k])
                value[k] = 1'b0;
            else
                value[k] = code_ref[k];
        end
        return value;
    endfunction

    function automatic logic [1:0] park_ref();
        logic [1:0] value;
        for (int k = 0; k < 2; k++) begin
            if (edges_since_load == 0)
                value[k] = ~code_old[k];
            else if (edges_since_load == 1 && code_old[k] != code_ref[k])
                value[k] = 1'b0;
            else
                value[k] = ~code_ref[k];
        end
        return value;
    endfunction

    function automatic logic ready_ref();
        return settle_edges >= SETTLE_PERIODS && pending == 0;
    endfunction

    // checks against the reference and the bank rules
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

    task automatic check_outputs();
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
        if (ready !== ready_ref()) begin
            failures_ready = failures_ready + 1;
            report($sformatf("ready is %b, expected %b (%0d periods after the load or reset)",
                             ready, ready_ref(), settle_edges));
        end
        if (bank_join !== join_ref() || bank_park !== park_ref()) begin
            failures_banks = failures_banks + 1;
            report($sformatf("bank lines differ from join %b park %b", join_ref(), park_ref()));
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

    always @(sample) check_outputs();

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

    task automatic write_now(input logic [1:0] value);
        fc_sel = value;
        #(grid_delay(20, 3));
        fc_load = 1'b1;
        #40;
        fc_load = 1'b0;
        #20;
        fc_sel = ~value;
    endtask

    task automatic write_code(input logic [1:0] value);
        @(posedge clk);
        #(10 * (2 + next_random(20)));
        tone_hz = cutoff_hz(value);
        tone_start = $realtime;
        write_now(value);
    endtask

    task automatic wait_periods(input int periods);
        repeat (periods) @(posedge clk);
    endtask

    task automatic wait_ready();
        int waited = 0;
        while ((pending != 0 || !ready_ref()) && waited < 4 * SETTLE_PERIODS) begin
            @(posedge clk);
            waited = waited + 1;
        end
        if (!ready_ref()) begin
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

        // 01 and 10 back and forth, at the least write spacing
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

        // reset while settling
        write_code(2'd3);
        wait_periods(100);
        tone_hz = cutoff_hz(2'd0);
        tone_start = $realtime;
        assert_reset(1500);
        wait_ready();
        measure_tone(2'd0);

        // reset in the middle of a bank change, between park opening and join closing
        write_code(2'd3);
        wait_periods(4);
        #100;
        tone_hz = cutoff_hz(2'd0);
        tone_start = $realtime;
        assert_reset(20);
        wait_ready();
        measure_tone(2'd0);

        // write right after reset release, taken once the synchroniser is out of reset
        write_and_measure(2'd1);
        assert_reset(700);
        tone_hz = cutoff_hz(2'd3);
        tone_start = $realtime;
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
        wait_periods(4);
        stop_clock(5000);
        wait_ready();
        measure_tone(2'd3);

        // write while the clock is stopped
        @(sample);
        clock_on = 1'b0;
        clock_stops = clock_stops + 1;
        #3000;
        tone_hz = cutoff_hz(2'd1);
        tone_start = $realtime;
        write_now(2'd1);
        #3000;
        check_outputs();
        clock_on = 1'b1;
        wait_ready();
        measure_tone(2'd1);

        // reset asserted and released with the clock stopped
        @(sample);
        clock_on = 1'b0;
        clock_stops = clock_stops + 1;
        #2000;
        tone_hz = cutoff_hz(2'd0);
        tone_start = $realtime;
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
        $display("failures_banks = %0d", failures_banks);
        $display("failures_overlap = %0d", failures_overlap);
        $display("failures_break_before_make = %0d", failures_break_before_make);
        $display("failures_tone = %0d", failures_tone);
        $display("bench_errors = %0d", bench_errors);
        $display("unknowns = %0d", unknowns);
        $display("failures = %0d", failures_ready + failures_banks + failures_overlap
                 + failures_break_before_make + failures_tone + bench_errors + unknowns);
        $display("bench finished");
        $finish;
    end

endmodule
