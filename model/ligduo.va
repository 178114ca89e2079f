// ==========================================================================
// ligduo.va   Ligduo behavioural model, tanh-squared core, two poles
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
    electrical tap, tank, coil, load, loadcoil;

    // ports
    parameter real rin       = 50       from (0:inf);    // input termination a side, to VCC
    parameter real rout      = 50       from (0:inf);    // output resistance a side
    parameter real vout_drop = 0.5      from [0:inf);    // output common mode below VCC
    parameter real idd       = 27e-3    from [0:inf);    // supply current
    parameter real vth       = 0.6;                      // trim pin threshold
    parameter real vpin      = 0.01     from (0:inf);    // trim pin transition width

    // core
    parameter real drive     = 1        from (0:1];      // tap drive at RF over tap drive at DC
    parameter real ifs       = 8e-3     from (0:inf);    // full-scale differential current
    parameter real vs        = 0.05     from (0:inf);    // tanh scale, at the pins
    parameter real v0        = 0;                        // vertex at code 0, at the pins
    parameter real dv        = 0.4e-3;                   // vertex shift per code
    parameter real i0        = 0;                        // differential current at the vertex

    // core tank with the pair switched, ohm and volts per ampere of core current
    parameter real rdc       = 4        from [0:inf);    // coil series resistance, the DC path
    parameter real rpeak     = 150      from (0:inf);    // resistance at resonance
    parameter real fc        = 78.5e9   from (0:inf);    // resonance
    parameter real q         = 3        from (0:inf);    // quality factor
    // buffer input at balance, which falls away as the pair switches
    parameter real gin       = 0        from [0:inf);    // conductance
    parameter real cin       = 0        from [0:inf);    // capacitance
    parameter real vsw       = 0.1      from (0:inf);    // swing that switches the pair

    // buffer into the output tank and the 100 ohm load
    parameter real vlim      = 0.2      from (0:inf);    // input limit of the pair
    parameter real gain      = 3        from (0:inf);    // voltage gain at the output resonance
    parameter real gain_dc   = 2        from (0:inf);    // voltage gain at DC, below gain
    parameter real fc_out    = 85e9     from (0:inf);    // output resonance
    parameter real q_out     = 1        from (0:inf);    // output quality factor
    parameter real vlim_out  = 1        from (0:inf);    // output limit

    localparam real fshelf = 1e9;                        // shelf pole of the taps

    real mag, code, x, icore, wc, c, l, vbuf, share, rdc_out, c_out, l_out, vload;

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

        // Taps, a shelf that passes DC whole and drive from a few GHz up,
        // so the DC transfer read by the production trim keeps its scale.
        I(tap) <+ V(tap) + ddt(V(tap)) / (2 * `M_PI * fshelf)
                - V(inp, inn) - drive * ddt(V(inp, inn)) / (2 * `M_PI * fshelf);

        // tied-port core
        x     = V(tap) - v0 - dv * code;
        icore = ifs * pow(tanh(x / vs), 2) + i0;

        // Core tank. The coil's series resistance gives the DC path that
        // the production trim reads. V(coil) is the coil current times
        // rpeak, to keep it in volts.
        wc = 2 * `M_PI * fc;
        c  = q / (wc * rpeak);
        l  = 1 / (wc * wc * c);
        I(tank) <+ -icore + V(tank) / rpeak + c * ddt(V(tank)) + V(coil) / rpeak;
        I(coil) <+ (rdc * V(coil) / rpeak - V(tank) + l / rpeak * ddt(V(coil))) / rpeak;

        // Buffer input, whose conductance and diffusion capacitance follow
        // the pair's transconductance and so fall as the swing switches it.
        I(tank) <+ gin * vsw * tanh(V(tank) / vsw) + cin * vsw * ddt(tanh(V(tank) / vsw));

        // buffer pair, limiting
        vbuf = vlim * tanh(V(tank) / vlim);

        // Output tank, normalised to 1 ohm at resonance, with the coil's
        // series resistance set by the DC gain.
        share   = gain_dc / gain;
        rdc_out = share / (1 - share);
        c_out   = q_out / (2 * `M_PI * fc_out);
        l_out   = 1 / (pow(2 * `M_PI * fc_out, 2) * c_out);
        I(load) <+ -gain * vbuf + V(load) + c_out * ddt(V(load)) + V(loadcoil);
        I(loadcoil) <+ rdc_out * V(loadcoil) - V(load) + l_out * ddt(V(loadcoil));

        // output stage limit
        vload = vlim_out * tanh(V(load) / vlim_out);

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
