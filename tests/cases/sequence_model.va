// Parameter declarations in the forms that patro_model may use; not a model
`include "disciplines.vams"

module patro_model(vin, vss, vout, vref, en, vdd_lo, pgood);
    inout vin, vss, vout, vref, en, vdd_lo, pgood;
    electrical vin, vss, vout, vref, en, vdd_lo, pgood;

    parameter real gm1 = 400e-6 from (0:inf);
    parameter real itail=60e-6;
    parameter integer stages = 2;
    parameter cg = 1e-12;
    parameter real tau_on = 1e-7 from (0:inf), tau_off = 2e-7;
    // parameter real retired = 1.0;
    /* parameter real old_tau = 1e-9; */

    analog begin
        I(vin, vout) <+ gm1 * V(vref, vss);
    end
endmodule
