module fromb_ctrl #(
    parameter int unsigned SETTLE_PERIODS = 256
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       fc_load,
    input  logic [1:0] fc_sel,
    output logic [1:0] bank_join,
    output logic [1:0] bank_park,
    output logic       ready
);

    localparam int unsigned COUNT_BITS = $clog2(SETTLE_PERIODS);

    // reset synchroniser
    logic reset_meta, reset_sync;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            reset_meta <= 1'b0;
            reset_sync <= 1'b0;
        end else begin
            reset_meta <= 1'b1;
            reset_sync <= reset_meta;
        end
    end

    // write strobe domain
    // The holding register runs on fc_load itself and is cleared by rst_n directly, so a write
    // while rst_n is low is lost. Every write overwrites it: the last write holds its code.
    logic [1:0] held_sel;

    always_ff @(posedge fc_load or negedge rst_n) begin
        if (!rst_n)
            held_sel <= 2'b00;
        else
            held_sel <= fc_sel;
    end

    // pending flag
    // Set asynchronously from fc_load's rising edge for as long as fc_load is high, and for as
    // long as rst_n is low, so that reset loads the cleared holding register like a write. A clk
    // edge clears it only once its synchronised copy is high, and the set wins over that clear:
    // while the set is active the flag stays high whatever clk does. Any number of writes
    // before the clear leave it set, so none is lost.
    logic flag_set;
    logic pending;
    logic flag_clear;

    assign flag_set = fc_load | ~rst_n;

    always_ff @(posedge clk or posedge flag_set) begin
        if (flag_set)
            pending <= 1'b1;
        else if (flag_clear)
            pending <= 1'b0;
    end

    // flag synchroniser
    logic flag_meta, flag_sync;

    always_ff @(posedge clk or negedge reset_sync) begin
        if (!reset_sync) begin
            flag_meta <= 1'b0;
            flag_sync <= 1'b0;
        end else begin
            flag_meta <= pending;
            flag_sync <= flag_meta;
        end
    end

    assign flag_clear = flag_sync;

    // samples of the holding register
    // sel_meta may resolve late or take the bits of two writes apart; sel_sync and sel_last are
    // two later samples, and a load needs them equal.
    logic [1:0] sel_meta, sel_sync, sel_last;

    always_ff @(posedge clk or negedge reset_sync) begin
        if (!reset_sync) begin
            sel_meta <= 2'b00;
            sel_sync <= 2'b00;
            sel_last <= 2'b00;
        end else begin
            sel_meta <= held_sel;
            sel_sync <= sel_meta;
            sel_last <= sel_sync;
        end
    end

    // load
    // taken is set on every edge that sees the synchronised flag, which clears the flag. The
    // load waits until the synchronised flag is low again, so every write that set the flag
    // before its clear has been sampled by sel_sync and sel_last, and a write after the clear
    // sets the flag again and takes another load.
    logic taken;
    logic load;

    assign load = taken & ~flag_sync & (sel_sync == sel_last);

    always_ff @(posedge clk or negedge reset_sync) begin
        if (!reset_sync)
            taken <= 1'b0;
        else
            taken <= flag_sync | (taken & ~load);
    end

    // code register
    logic [1:0] code;

    always_ff @(posedge clk or negedge reset_sync) begin
        if (!reset_sync)
            code <= 2'b00;
        else if (load)
            code <= sel_last;
    end

    // bank switches, break before make
    always_ff @(posedge clk or negedge reset_sync) begin
        if (!reset_sync) begin
            bank_join <= 2'b00;
            bank_park <= 2'b11;
        end else begin
            bank_join <= code & ~bank_park;
            bank_park <= ~code & ~bank_join;
        end
    end

    // settling count, held at zero from the edge that sees a write until its load
    logic [COUNT_BITS-1:0] count;
    logic                  settled;

    always_ff @(posedge clk or negedge reset_sync) begin
        if (!reset_sync) begin
            count   <= '0;
            settled <= 1'b0;
        end else if (flag_sync || taken) begin
            count   <= '0;
            settled <= 1'b0;
        end else if (!settled) begin
            count <= count + 1'b1;
            if (count == COUNT_BITS'(SETTLE_PERIODS - 1))
                settled <= 1'b1;
        end
    end

    // ready falls with the flag as fc_load rises, not on a clk edge, and stays low while clk
    // is stopped. An edge that clears the flag either finds settled already low or keeps
    // flag_sync high, and settled cannot rise on an edge on which flag_sync falls, so ready
    // cannot glitch high when the flag or its synchronised copy clears.
    assign ready = settled & ~pending & ~flag_sync;

endmodule
