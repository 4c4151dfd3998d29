// First-order stand-in for the real-number filter model, with the model's ports. The pole is placed so
// that the sampled response is exactly -3 dB at each code's cutoff (100, 50, 33.3 and 25 kHz).
module fromb_model #(
    parameter real CLOCK_HZ = 2.0e6,
    parameter real CUTOFF_HZ = 100.0e3,
    parameter real VCM_OUT = 2.2
) (
    input  logic       clk,
    input  real        vinp,
    input  real        vinn,
    input  logic [1:0] bank_join,
    input  logic [1:0] bank_park,
    output real        voutp,
    output real        voutn
);

    localparam real PI = 3.14159265358979323846;

    real state = 0.0;
    real pole;
    real cosine;
    int  joined;

    always @(posedge clk) begin
        if ((bank_join & bank_park) != 2'b00)
            $error("fromb_model: bank joined and parked at once (join %b, park %b)", bank_join, bank_park);
        joined = 0;
        if (bank_join[0] === 1'b1) joined = joined + 1;
        if (bank_join[1] === 1'b1) joined = joined + 2;

        // pole b of y += (1 - b)(x - y) from |H(f)|^2 = 1/2 at the cutoff
        cosine = $cos(2.0 * PI * CUTOFF_HZ / (1.0 + joined) / CLOCK_HZ);
        pole = (2.0 - cosine) - $sqrt((2.0 - cosine) * (2.0 - cosine) - 1.0);
        state = state + (1.0 - pole) * ((vinp - vinn) - state);
        voutp = VCM_OUT + state / 2.0;
        voutn = VCM_OUT - state / 2.0;
    end

endmodule
