// -----------------------------------------------------------------------------
// saptrel.va  Saptrel behavioural model, dynamic translinear state equations
// -----------------------------------------------------------------------------

`include "disciplines.vams"
`include "constants.vams"

module saptrel(vdd, vss, vin, vcm, trim4, trim3, trim2, trim1, trim0, vout, clip);

inout vdd, vss, vin, vcm, trim4, trim3, trim2, trim1, trim0, vout, clip;
electrical vdd, vss, vin, vcm, trim4, trim3, trim2, trim1, trim0, vout, clip;

// The states are held as node voltages that stand for currents in
// microamperes, so that the simulator's tolerances suit them.
electrical iin, ix, iout, vt;

// The defaults are the typical corner's, from its extracted core.

// trim DAC: Io at code 0 and the step of each bit
parameter real io_code0 = 202.3e-9 from (0:inf);
parameter real io_bit0  = 6.971e-9 from [0:inf);
parameter real io_bit1  = 13.94e-9 from [0:inf);
parameter real io_bit2  = 27.88e-9 from [0:inf);
parameter real io_bit3  = 55.75e-9 from [0:inf);
parameter real io_bit4  = 111.5e-9 from [0:inf);

// loop devices: local slope nU_T at io_ref and its change per neper of Io
parameter real nut      = 39.32e-3 from (0:inf);
parameter real nut_log  = 1.10e-3 from (-inf:inf);
parameter real io_ref   = 313.7e-9 from (0:inf);

// capacitances of the two states at io_ref, MIM and everything at bias
// included, and their change per neper of Io
parameter real cx       = 105.1e-12 from (0:inf);
parameter real cx_log   = 0.20e-12 from (-inf:inf);
parameter real co       = 81.37e-12 from (0:inf);
parameter real co_log   = 3.88e-12 from (-inf:inf);

// transconductor: DC part over Io, slope at vcm, curvature, and its pole
// at io_ref, which moves as a power of Io
parameter real idc_io   = 0.9957 from (0:inf);
parameter real gm       = 686.9e-9 from (-inf:inf);
parameter real curve2   = 0.01308 from (-inf:inf);
parameter real curve3   = -0.01881 from (-inf:inf);
parameter real curve4   = -0.04294 from (-inf:inf);
parameter real curve5   = 0.05046 from (-inf:inf);
parameter real f_gm     = 41.11e3 from (0:inf);
parameter real f_gm_exp = 1.615 from (-inf:inf);

// output amplifier: Rf and Cf
parameter real rf       = 1.499e6 from (-inf:inf);
parameter real cf       = 1.148e-12 from [0:inf);

// pin threshold width of the trim inputs
parameter real v_edge   = 10e-3 from (0:inf);

localparam real scale = 1e-3;

real half, code4, code3, code2, code1, code0;
real io, slope, tau_x, tau_o, idc, u, iin_static, pole, i5;

analog begin

    // trim code
    half  = 0.5*V(vdd, vss);
    code4 = 0.5*(1 + tanh((V(trim4, vss) - half)/v_edge));
    code3 = 0.5*(1 + tanh((V(trim3, vss) - half)/v_edge));
    code2 = 0.5*(1 + tanh((V(trim2, vss) - half)/v_edge));
    code1 = 0.5*(1 + tanh((V(trim1, vss) - half)/v_edge));
    code0 = 0.5*(1 + tanh((V(trim0, vss) - half)/v_edge));
    io = io_code0 + code4*io_bit4 + code3*io_bit3 + code2*io_bit2 + code1*io_bit1 + code0*io_bit0;

    // time constants C nU_T / Io
    slope = nut + nut_log*ln(io/io_ref);
    tau_x = (cx + cx_log*ln(io/io_ref))*slope/io;
    tau_o = (co + co_log*ln(io/io_ref))*slope/io;

    // transconductor curve, then its own pole
    idc = idc_io*io;
    u = gm*V(vin, vcm)/idc;
    iin_static = idc*(1 + u + curve2*pow(u, 2) + curve3*pow(u, 3) + curve4*pow(u, 4) + curve5*pow(u, 5));
    pole = f_gm*pow(io/io_ref, f_gm_exp);
    I(iin) <+ scale*(V(iin) - 1e6*iin_static + ddt(V(iin))/(2*`M_PI*pole));

    // C nU_T dIx/dt = Io (Iin - Iout)
    I(ix) <+ scale*(tau_x*ddt(V(ix)) - (V(iin) - V(iout)));

    // 2 C nU_T dIout/dt = Io (Ix - 2 Iout)
    I(iout) <+ scale*(2*tau_o*ddt(V(iout)) - (V(ix) - 2*V(iout)));

    // output amplifier: Rf (Iout - Iin,dc) through the Rf Cf pole
    I(vt) <+ V(vt)/rf + ddt(cf*V(vt)) - (1e-6*V(iout) - idc);
    V(vout, vss) <+ V(vcm, vss) + V(vt);

    // The transistors are class A: they clip where Ix or Iin - Iout + Ix
    // reaches zero, and the equations above do not. clip goes to 1 V there.
    i5 = V(iin) - V(iout) + V(ix);
    V(clip, vss) <+ (V(ix) <= 0 || i5 <= 0) ? 1.0 : 0.0;

end

endmodule
