// ==========================================================================
// ligduo.va   Ligduo behavioural model, tanh-squared core
// ==========================================================================

`include "constants.vams"
`include "disciplines.vams"

module ligduo(vcc, vss, inp, inn, outp, outn, trim_sign, trim4, trim3, trim2, trim1, trim0);
    inout vcc, vss;
    input inp, inn;
    output outp, outn;
    input trim_sign, trim4, trim3, trim2, trim1, trim0;
    electrical vcc, vss, inp, inn, outp, outn;
    electrical trim_sign, trim4, trim3, trim2, trim1, trim0;
    electrical tank, coil;

    // ports
    parameter real rin       = 50       from (0:inf);    // input termination a side, to VCC
    parameter real rout      = 50       from (0:inf);    // output resistance a side
    parameter real vout_drop = 0.5      from [0:inf);    // output common mode below VCC
    parameter real idd       = 27e-3    from [0:inf);    // supply current
    parameter real vth       = 0.6;                      // trim pin threshold
    parameter real vpin      = 0.01     from (0:inf);    // trim pin transition width

    // core
    parameter real drive     = 1        from (0:inf);    // tap drive at fin over tap drive at DC
    parameter real ifs       = 8e-3     from (0:inf);    // full-scale differential current, from 2f0
    parameter real vs        = 0.05     from (0:inf);    // tanh scale, at the pins
    parameter real v0        = 0;                        // vertex at code 0, at the pins
    parameter real dv        = 0.4e-3;                   // vertex shift per code
    parameter real i0        = 0;                        // differential current at the vertex

    // tuned load and buffer, volts into the 100 ohm load per ampere of core current
    parameter real rdc       = 1        from [0:inf);    // coil series resistance, the DC path
    parameter real rpeak     = 400      from (0:inf);    // transresistance at resonance
    parameter real fc        = 78.5e9   from (0:inf);    // resonance
    parameter real q         = 3        from (0:inf);    // quality factor of the pole
    parameter real vlim      = 0.6      from (0:inf);    // output limit of the buffer

    real mag, code, x, icore, wc, c, l, r, vload;

    analog begin
        // trim code at the pin levels
        mag  = 16 / (1 + exp((vth - V(trim4, vss)) / vpin))
             +  8 / (1 + exp((vth - V(trim3, vss)) / vpin))
             +  4 / (1 + exp((vth - V(trim2, vss)) / vpin))
             +  2 / (1 + exp((vth - V(trim1, vss)) / vpin))
             +  1 / (1 + exp((vth - V(trim0, vss)) / vpin));
        code = mag * (2 / (1 + exp((vth - V(trim_sign, vss)) / vpin)) - 1);

        // input termination and supply
        I(inp, vcc) <+ V(inp, vcc) / rin;
        I(inn, vcc) <+ V(inn, vcc) / rin;
        I(vcc, vss) <+ idd;

        // tied-port core
        x     = drive * V(inp, inn) - v0 - dv * code;
        icore = ifs * pow(tanh(x / vs), 2) + i0;

        // Tuned load, one resonant pole. The coil's series resistance
        // gives the DC path that the production trim reads.
        wc = 2 * `M_PI * fc;
        r  = rpeak;
        c  = q / (wc * r);
        l  = 1 / (wc * wc * c);
        // V(coil) is the coil current times r, to keep it in volts.
        I(tank) <+ -icore + V(tank) / r + c * ddt(V(tank)) + V(coil) / r;
        I(coil) <+ (rdc * V(coil) / r - V(tank) + l / r * ddt(V(coil))) / r;

        // buffer, limiting
        vload = vlim * tanh(V(tank) / vlim);

        // Norton output, 100 ohm differential, so a 100 ohm load reads vload
        I(outp, vcc) <+ (V(outp, vcc) + vout_drop) / rout - vload / rout;
        I(outn, vcc) <+ (V(outn, vcc) + vout_drop) / rout + vload / rout;

        // trim pins, high impedance
        I(trim_sign, vss) <+ 1e-9 * V(trim_sign, vss);
        I(trim4, vss)     <+ 1e-9 * V(trim4, vss);
        I(trim3, vss)     <+ 1e-9 * V(trim3, vss);
        I(trim2, vss)     <+ 1e-9 * V(trim2, vss);
        I(trim1, vss)     <+ 1e-9 * V(trim1, vss);
        I(trim0, vss)     <+ 1e-9 * V(trim0, vss);
    end
endmodule
