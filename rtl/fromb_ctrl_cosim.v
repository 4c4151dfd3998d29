// One input and one output vector, because vlnggen orders the ports of the shared object by itself.
module fromb_ctrl_cosim (
    input  wire [4:0] controls,
    output wire [4:0] lines
);

    fromb_ctrl control (
        .clk(controls[0]),
        .rst_n(controls[1]),
        .fc_load(controls[2]),
        .fc_sel(controls[4:3]),
        .bank_join(lines[1:0]),
        .bank_park(lines[3:2]),
        .ready(lines[4])
    );

endmodule
