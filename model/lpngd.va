// Behavioural lpngd stage

`include "disciplines.vams"
`include "constants.vams"

// Set logic edge width and floor conductance
// OpenVAF exposes a localparam as a model parameter, so these are macros.
`define EDGE_WIDTH 0.05
`define G_FLOOR 1e-12

module lpngd_va(IN, OUT, SENSE, EN, TRIM0, TRIM1, TRIM2, TRIM3, VDD, VSS);
    inout IN, OUT, SENSE, EN, TRIM0, TRIM1, TRIM2, TRIM3, VDD, VSS;
    electrical IN, OUT, SENSE, EN, TRIM0, TRIM1, TRIM2, TRIM3, VDD, VSS;
    electrical ngd, amp;

    // Declare parameters
    // Every default lies outside its range, so a model card that misses a parameter
    // is refused by the simulator instead of running on a value of another design.
    parameter real r = -1 from (0:inf);
    parameter real r1 = -1 from (0:inf);
    parameter real c_base = -1 from [0:inf);
    parameter real c_trim0 = -1 from [0:inf);
    parameter real c_trim1 = -1 from [0:inf);
    parameter real c_trim2 = -1 from [0:inf);
    parameter real c_trim3 = -1 from [0:inf);
    parameter real gain = -1 from (0:inf);
    parameter real tau_amp = -1 from (0:inf);
    parameter real out_offset = 1e3 from [-1:1];
    parameter real r_out = -1 from (0:inf);
    parameter real r_sense = -1 from (0:inf);
    parameter real idd_on = -1 from [0:inf);
    parameter real idd_off = -1 from [0:inf);

    real half_supply;
    real enable;
    real bit0, bit1, bit2, bit3;
    real c_total;

    analog begin
        // Decode enable and trim bits
        half_supply = 0.5 * V(VDD, VSS);
        enable = 0.5 * (1.0 + tanh((V(EN, VSS) - half_supply) / `EDGE_WIDTH));
        bit0 = 0.5 * (1.0 + tanh((V(TRIM0, VSS) - half_supply) / `EDGE_WIDTH));
        bit1 = 0.5 * (1.0 + tanh((V(TRIM1, VSS) - half_supply) / `EDGE_WIDTH));
        bit2 = 0.5 * (1.0 + tanh((V(TRIM2, VSS) - half_supply) / `EDGE_WIDTH));
        bit3 = 0.5 * (1.0 + tanh((V(TRIM3, VSS) - half_supply) / `EDGE_WIDTH));

        // Sum the connected capacitance
        c_total = c_base + bit0 * c_trim0 + bit1 * c_trim1 + bit2 * c_trim2 + bit3 * c_trim3;

        // Build R and C from IN to NGD
        I(IN, ngd) <+ V(IN, ngd) / r;
        I(IN, ngd) <+ ddt(c_total * V(IN, ngd));

        // Switch R1 from NGD to VSS
        I(ngd, VSS) <+ V(ngd, VSS) * (enable / r1 + `G_FLOOR);

        // Place the amplifier pole
        // The pole node sits behind one ohm, so tau_amp farads give tau_amp seconds.
        I(amp, VSS) <+ V(amp, VSS) - gain * V(ngd, VSS);
        I(amp, VSS) <+ ddt(tau_amp * V(amp, VSS));

        // Drive OUT, pulled to VSS when disabled
        I(OUT, VSS) <+ (V(OUT, VSS) - enable * (V(amp, VSS) + out_offset)) / r_out;

        // Load SENSE with the divider
        I(SENSE, VSS) <+ V(SENSE, VSS) / r_sense;

        // Draw supply current
        I(VDD, VSS) <+ idd_off + enable * (idd_on - idd_off);
    end
endmodule
