// ----------------------------------------------------------------------------
// tia_channel.va : behavioural model of the two-range channel
// ----------------------------------------------------------------------------

`include "constants.vams"
`include "disciplines.vams"

module tia_channel(in, out, vref, vss);
    inout in, out, vref, vss;
    electrical in, out, vref, vss;
    electrical pos, mirror, stage1, zero, ota, rng;

    // ========================================================================
    // Parameters
    // ========================================================================

    // Range, 1 for 200 kOhm and 0 for 20 kOhm
    parameter integer range       = 1         from [0:1];

    // First stage
    parameter real    gm1         = 340e-6    from (0:inf);
    parameter real    ro1         = 1e6       from (0:inf);
    parameter real    c1          = 1e-12     from [0:inf);
    parameter real    fmirror     = 20e6      from (0:inf);
    parameter real    itrim       = 0;

    // Miller compensation
    parameter real    cc          = 1.2e-12   from (0:inf);
    parameter real    rz          = 5e3       from [0:inf);

    // Second stage
    parameter real    gm2         = 3e-3      from (0:inf);
    parameter real    ro2         = 50e3      from (0:inf);
    parameter real    c2          = 0.5e-12   from [0:inf);
    parameter real    vol         = 0.05;
    parameter real    voh         = 1.7;
    parameter real    vsoft       = 0.02      from (0:inf);
    parameter real    rlimit      = 100       from (0:inf);

    // Input voltage noise of the OTA
    parameter real    en          = 15e-9     from [0:inf);
    parameter real    fcorner     = 100e3     from [0:inf);

    // Feedback network of each range
    parameter real    rf_high     = 200e3     from (0:inf);
    parameter real    cf_high     = 0.6e-12   from [0:inf);
    parameter real    rforce_high = 150       from (0:inf);
    parameter real    rsense_high = 2e3       from (0:inf);
    parameter real    rf_low      = 20e3      from (0:inf);
    parameter real    cf_low      = 2.2e-12   from [0:inf);
    parameter real    rforce_low  = 150       from (0:inf);
    parameter real    rsense_low  = 2e3       from (0:inf);

    // Channel's own capacitances at IN, by range, and at OUT
    parameter real    cin_high    = 1e-12     from [0:inf);
    parameter real    cin_low     = 1e-12     from [0:inf);
    parameter real    cout        = 0         from [0:inf);

    real rf, cf, rforce, rsense, cin;
    real kt4;

    // Smooth ramp: zero well below x = 0, x itself well above it
    analog function real softplus;
        input x, width;
        real x, width;
        begin
            if (x > 30 * width)
                softplus = x;
            else
                softplus = width * ln(1 + exp(x / width));
        end
    endfunction

    analog begin
        rf     = range ? rf_high     : rf_low;
        cf     = range ? cf_high     : cf_low;
        rforce = range ? rforce_high : rforce_low;
        rsense = range ? rsense_high : rsense_low;
        cin    = range ? cin_high    : cin_low;
        kt4    = 4 * `P_K * $temperature;

        // ====================================================================
        // OTA
        // ====================================================================

        // Input noise, in series with the non-inverting input
        V(pos, vref) <+ white_noise(en * en, "ota_white");
        V(pos, vref) <+ flicker_noise(en * en * fcorner, 1, "ota_flicker");

        // First stage. Half of the pair current reaches the output through
        // the load mirror, whose pole is at fmirror. The mirror node has a
        // conductance of 1 S, so its voltage is that current in amperes.
        I(mirror, vss) <+ V(mirror, vss) - 0.5 * gm1 * V(pos, in);
        I(mirror, vss) <+ ddt(V(mirror, vss)) / (2 * `M_PI * fmirror);
        I(stage1, vss) <+ 0.5 * gm1 * V(pos, in) + V(mirror, vss);
        I(stage1, vss) <+ V(stage1, vss) / ro1 + c1 * ddt(V(stage1, vss));
        I(stage1, vss) <+ -itrim;

        // Miller capacitor with its nulling resistor
        I(stage1, zero) <+ V(stage1, zero) / rz;
        I(zero, ota)    <+ cc * ddt(V(zero, ota));

        // Second stage, inverting. Its output conductance is referred to
        // VREF, so that with no input the only offset is the trim current's.
        I(ota, vss) <+ gm2 * V(stage1, vss) + V(ota, vref) / ro2;
        I(ota, vss) <+ c2 * ddt(V(ota, vss));

        // Swing limits: a conductance of 1/rlimit that turns on smoothly
        // beyond VOH and below VOL
        I(ota, vss) <+ (softplus(V(ota, vss) - voh, vsoft)
                      - softplus(vol - V(ota, vss), vsoft)) / rlimit;

        // ====================================================================
        // Feedback network of the selected range
        // ====================================================================
        I(ota, rng) <+ V(ota, rng) / rforce;
        I(ota, rng) <+ white_noise(kt4 / rforce, "rforce");
        I(rng, in)  <+ V(rng, in) / rf + cf * ddt(V(rng, in));
        I(rng, in)  <+ white_noise(kt4 / rf, "rf");
        I(rng, out) <+ V(rng, out) / rsense;
        I(rng, out) <+ white_noise(kt4 / rsense, "rsense");

        // ====================================================================
        // Input and output capacitance
        // ====================================================================
        I(in, vss)  <+ cin * ddt(V(in, vss));
        I(out, vss) <+ cout * ddt(V(out, vss));
    end
endmodule
