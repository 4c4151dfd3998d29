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
    // The holding register and the toggle run on fc_load itself and are cleared by rst_n directly,
    // so a write while rst_n is low is lost.
    logic [1:0] held_sel;
    logic       write_toggle;

    always_ff @(posedge fc_load or negedge rst_n) begin
        if (!rst_n) begin
            held_sel     <= 2'b00;
            write_toggle <= 1'b0;
        end else begin
            held_sel     <= fc_sel;
            write_toggle <= ~write_toggle;
        end
    end

    // toggle synchroniser and edge
    logic toggle_meta, toggle_sync, toggle_seen;
    logic load;

    always_ff @(posedge clk or negedge reset_sync) begin
        if (!reset_sync) begin
            toggle_meta <= 1'b0;
            toggle_sync <= 1'b0;
            toggle_seen <= 1'b0;
        end else begin
            toggle_meta <= write_toggle;
            toggle_sync <= toggle_meta;
            toggle_seen <= toggle_sync;
        end
    end

    assign load = toggle_sync ^ toggle_seen;

    // code register
    // held_sel has been stable for at least two clk periods when load is high, because the toggle
    // flipped on the same fc_load edge and writes are at least 4 clk periods apart.
    logic [1:0] code;

    always_ff @(posedge clk or negedge reset_sync) begin
        if (!reset_sync)
            code <= 2'b00;
        else if (load)
            code <= held_sel;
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

    // settling count
    logic [COUNT_BITS-1:0] count;
    logic                  settled;

    always_ff @(posedge clk or negedge reset_sync) begin
        if (!reset_sync) begin
            count   <= '0;
            settled <= 1'b0;
        end else if (load) begin
            count   <= '0;
            settled <= 1'b0;
        end else if (!settled) begin
            count <= count + 1'b1;
            if (count == COUNT_BITS'(SETTLE_PERIODS - 1))
                settled <= 1'b1;
        end
    end

    // ready drops as soon as fc_load rises, not three clk periods later, and stays low
    // while clk is stopped. The mask clears one period after settled has, so ready cannot
    // glitch high at the load edge.
    logic toggle_done;

    always_ff @(posedge clk or negedge reset_sync) begin
        if (!reset_sync)
            toggle_done <= 1'b0;
        else
            toggle_done <= toggle_seen;
    end

    assign ready = settled & ~(write_toggle ^ toggle_done);

endmodule
