`timescale 1ns / 1ps

module fromb_ctrl_reset_tb;

    logic       clk = 1'bx;
    logic       rst_n = 1'bx;
    logic       fc_load = 1'bx;
    logic [1:0] fc_sel = 2'bxx;
    logic [1:0] bank_join;
    logic [1:0] bank_park;
    logic       ready;

    fromb_ctrl dut (
        .clk(clk), .rst_n(rst_n), .fc_load(fc_load), .fc_sel(fc_sel),
        .bank_join(bank_join), .bank_park(bank_park), .ready(ready)
    );

    int unsigned random_state = 32'd7391;
    int          unknowns = 0;
    int          unknown_state = 0;
    int          samples = 0;
    int          windows = 0;
    bit          counting = 1'b0;
    bit          clock_on = 1'b0;

    function automatic int unsigned next_random(input int unsigned range);
        random_state = random_state * 32'd1664525 + 32'd1013904223;
        return (random_state >> 8) % range;
    endfunction

    function automatic logic random_level();
        case (next_random(3))
            0: return 1'b0;
            1: return 1'b1;
            default: return 1'bx;
        endcase
    endfunction

    initial begin
        forever begin
            if (clock_on) begin
                clk = 1'b1;
                #250;
                clk = 1'b0;
                #250;
            end else begin
                #10;
            end
        end
    end

    function automatic int unknown_bits(input logic [31:0] bits);
        int count = 0;
        for (int k = 0; k < 32; k++)
            if (bits[k] !== 1'b0 && bits[k] !== 1'b1)
                count = count + 1;
        return count;
    endfunction

    // Registers are counted too, because an unreset register behind an if can leave every output known
    // in RTL simulation.
    function automatic int unknown_registers();
        return unknown_bits({dut.reset_meta, dut.reset_sync, dut.held_sel, dut.pending, dut.flag_meta,
                             dut.flag_sync, dut.sel_meta, dut.sel_sync, dut.sel_last, dut.taken, dut.code,
                             dut.count, dut.settled});
    endfunction

    // unknown output bits, counted every 50 ns off the clk edges
    initial begin
        #25;
        forever begin
            if (counting) begin
                samples = samples + 1;
                unknowns = unknowns + unknown_bits({bank_join, bank_park, ready});
                unknown_state = unknown_state + unknown_registers();
            end
            #50;
        end
    end

    // random and unknown inputs while reset is asserted
    task automatic scramble_inputs(input int periods);
        repeat (periods * 5) begin
            fc_load = random_level();
            fc_sel = {random_level(), random_level()};
            #(100 + next_random(7));
        end
    endtask

    task automatic write_code(input logic [1:0] value);
        #(200 + next_random(300));
        fc_sel = value;
        #20;
        fc_load = 1'b1;
        #40;
        fc_load = 1'b0;
        #20;
        fc_sel = 2'bxx;
    endtask

    task automatic release_reset();
        fc_load = 1'b0;
        #(30 + next_random(200));
        rst_n = 1'b1;
    endtask

    initial begin
        // unknown everything, then reset with no clk edge
        #1003;
        rst_n = 1'b0;
        #1;
        counting = 1'b1;
        windows = windows + 1;
        scramble_inputs(4);

        // clk starts inside reset
        clock_on = 1'b1;
        scramble_inputs(6);
        release_reset();
        fc_sel = 2'bxx;
        repeat (300) @(posedge clk);
        write_code(2'd3);
        repeat (20) @(posedge clk);
        write_code(2'd1);
        repeat (300) @(posedge clk);

        // reset in operation, released at another phase
        write_code(2'd2);
        repeat (2) @(posedge clk);
        #(next_random(400));
        rst_n = 1'b0;
        windows = windows + 1;
        scramble_inputs(8);
        release_reset();
        fc_sel = 2'bxx;
        repeat (300) @(posedge clk);

        // reset with the clock stopped
        @(negedge clk);
        clock_on = 1'b0;
        #1000;
        rst_n = 1'b0;
        windows = windows + 1;
        scramble_inputs(3);
        release_reset();
        #2000;
        clock_on = 1'b1;
        repeat (300) @(posedge clk);

        counting = 1'b0;
        $display("samples = %0d", samples);
        $display("reset_windows = %0d", windows);
        $display("unknown_state = %0d", unknown_state);
        $display("unknowns = %0d", unknowns);
        $display("reset test finished");
        $finish;
    end

endmodule
