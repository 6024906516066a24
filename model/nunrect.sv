// ----------------------------------------------------------------------------
// nunrect.sv  Real-number model of the Nunrect harvester
// ----------------------------------------------------------------------------
`timescale 1ns/1ps

module nunrect_model (
    input  real  vstore,
    input  real  pin_dbm,
    input  real  freq,
    input  logic range,
    output real  icharge,
    output logic en
);

    // ------------------------------------------------------------------------
    // Match and multiplier constants
    // ------------------------------------------------------------------------
    localparam real PI          = 3.14159265358979;
    localparam real R_SOURCE    = 50.0;         // ohm
    localparam real L_COIL      = 50e-9;        // H
    localparam real Q_COIL      = 15.0;         // at F_COIL_Q
    localparam real F_COIL_Q    = 915e6;        // Hz
    localparam real R_COIL      = 2.0 * PI * F_COIL_Q * L_COIL / Q_COIL;
    localparam real C_PAD       = 30e-15;       // F, RF pad, source side of the coil
    localparam real C_SHUNT     = 0.17e-12;     // F, MIM at the multiplier input
    localparam real C_WIRE      = 10e-15;       // F, wire load at the multiplier input
    localparam int  STAGES      = 6;
    localparam real STEP_GAIN   = 2.0 * STAGES; // V of open-circuit voltage per V of RF amplitude
    localparam real PIN_OFF_DBM = -40.0;        // below this the RF is taken as off

    // ------------------------------------------------------------------------
    // Fitted parameters
    // ------------------------------------------------------------------------
    real freq0,    pin0_dbm,  vrf0;
    real g_in,     c_in;
    real voc_high, rout_high;
    real voc_low,  rout_low;
    real v_bias;
    real ihk0,     ghk;
    real v_clamp,  i_clamp,   v_slope;
    real wake0,    sleep0;
    real wake1,    sleep1;

    string parameter_names[$] = '{
        "freq0",    "pin0_dbm",  "vrf0",
        "g_in",     "c_in",
        "voc_high", "rout_high",
        "voc_low",  "rout_low",
        "v_bias",
        "ihk0",     "ghk",
        "v_clamp",  "i_clamp",   "v_slope",
        "wake0",    "sleep0",
        "wake1",    "sleep1"
    };

    real fit_amplitude;
    bit  loaded = 1'b0;

    // ------------------------------------------------------------------------
    // Complex arithmetic
    // ------------------------------------------------------------------------
    // Icarus has no unpacked structs, so a complex value is held as the bit
    // patterns of its real and imaginary parts side by side.
    typedef logic [127:0] complex_t;

    function automatic complex_t complex(input real re, input real im);
        return {$realtobits(re), $realtobits(im)};
    endfunction

    function automatic real real_part(input complex_t z);
        return $bitstoreal(z[127:64]);
    endfunction

    function automatic real imag_part(input complex_t z);
        return $bitstoreal(z[63:0]);
    endfunction

    function automatic complex_t complex_add(input complex_t a, input complex_t b);
        return complex(real_part(a) + real_part(b), imag_part(a) + imag_part(b));
    endfunction

    function automatic complex_t complex_mul(input complex_t a, input complex_t b);
        return complex(real_part(a) * real_part(b) - imag_part(a) * imag_part(b),
                       real_part(a) * imag_part(b) + imag_part(a) * real_part(b));
    endfunction

    function automatic complex_t complex_div(input complex_t a, input complex_t b);
        real norm;
        norm = real_part(b) ** 2 + imag_part(b) ** 2;
        return complex((real_part(a) * real_part(b) + imag_part(a) * imag_part(b)) / norm,
                       (imag_part(a) * real_part(b) - real_part(a) * imag_part(b)) / norm);
    endfunction

    function automatic real complex_abs(input complex_t z);
        return $sqrt(real_part(z) ** 2 + imag_part(z) ** 2);
    endfunction

    // ------------------------------------------------------------------------
    // Source and match
    // ------------------------------------------------------------------------
    function automatic real larger(input real a, input real b);
        return a > b ? a : b;
    endfunction

    function automatic real dbm_to_watts(input real dbm);
        return 1e-3 * 10.0 ** (dbm / 10.0);
    endfunction

    // open-circuit amplitude of the 50 ohm source
    function automatic real source_amplitude(input real power);
        return 2.0 * $sqrt(2.0 * R_SOURCE * power);
    endfunction

    // V_in / V_s through pad, coil and multiplier input
    function automatic real match_gain(input real f, input real g, input real c);
        real      w;
        complex_t one, z_in, z_branch, y_node, divider;
        w        = 2.0 * PI * f;
        one      = complex(1.0, 0.0);
        z_in     = complex_div(one, complex(g, w * (C_SHUNT + C_WIRE + c)));
        z_branch = complex_add(z_in, complex(R_COIL, w * L_COIL));
        y_node   = complex_add(complex_div(one, z_branch), complex(0.0, w * C_PAD));
        divider  = complex_add(one, complex_mul(complex(R_SOURCE, 0.0), y_node));
        return complex_abs(complex_div(z_in, complex_mul(z_branch, divider)));
    endfunction

    // ------------------------------------------------------------------------
    // Parameter file
    // ------------------------------------------------------------------------
    task automatic load_parameters(input string path);
        int    fd, line_number, count;
        string line, name, extra, missing;
        real   number;
        bit    found;
        string given[$];

        fd = $fopen(path, "r");
        if (fd == 0)
            $fatal(1, "nunrect_model: cannot open parameter file %s", path);

        line_number = 0;
        while ($fgets(line, fd)) begin
            line_number++;
            if (line.len() > 0 && line[line.len() - 1] == "\n")
                line = line.substr(0, line.len() - 2);

            // blank and comment lines
            count = $sscanf(line, "%s %f %s", name, number, extra);
            if (count <= 0 || name[0] == "#")
                continue;

            if (count != 2)
                $fatal(1, "nunrect_model: %s line %0d: expected 'name value', found '%s'",
                       path, line_number, line);

            foreach (given[i])
                if (given[i] == name)
                    $fatal(1, "nunrect_model: %s line %0d: parameter %s given twice",
                           path, line_number, name);
            given.push_back(name);

            if      (name == "freq0")     freq0     = number;
            else if (name == "pin0_dbm")  pin0_dbm  = number;
            else if (name == "vrf0")      vrf0      = number;
            else if (name == "g_in")      g_in      = number;
            else if (name == "c_in")      c_in      = number;
            else if (name == "voc_high")  voc_high  = number;
            else if (name == "rout_high") rout_high = number;
            else if (name == "voc_low")   voc_low   = number;
            else if (name == "rout_low")  rout_low  = number;
            else if (name == "v_bias")    v_bias    = number;
            else if (name == "ihk0")      ihk0      = number;
            else if (name == "ghk")       ghk       = number;
            else if (name == "v_clamp")   v_clamp   = number;
            else if (name == "i_clamp")   i_clamp   = number;
            else if (name == "v_slope")   v_slope   = number;
            else if (name == "wake0")     wake0     = number;
            else if (name == "sleep0")    sleep0    = number;
            else if (name == "wake1")     wake1     = number;
            else if (name == "sleep1")    sleep1    = number;
            else
                $fatal(1, "nunrect_model: %s line %0d: unknown parameter %s",
                       path, line_number, name);
        end
        $fclose(fd);

        // required names
        missing = "";
        foreach (parameter_names[i]) begin
            found = 1'b0;
            foreach (given[j])
                if (given[j] == parameter_names[i])
                    found = 1'b1;
            if (!found)
                missing = {missing, " ", parameter_names[i]};
        end
        if (missing != "")
            $fatal(1, "nunrect_model: %s: missing parameter(s):%s", path, missing);

        // values the equations divide by or order on
        if (freq0 <= 0.0 || rout_high <= 0.0 || rout_low <= 0.0 || v_slope <= 0.0)
            $fatal(1, "nunrect_model: %s: freq0, rout_high, rout_low and v_slope must be positive",
                   path);
        if (sleep0 >= wake0 || sleep1 >= wake1)
            $fatal(1, "nunrect_model: %s: every sleep point must lie below its wake point",
                   path);

        fit_amplitude = source_amplitude(dbm_to_watts(pin0_dbm)) * match_gain(freq0, g_in, c_in);
        loaded        = 1'b1;
    endtask

    // ------------------------------------------------------------------------
    // Charge current
    // ------------------------------------------------------------------------
    real power, vrf;
    real i_low, i_high, i_line, i_multiplier;
    real i_housekeeping, i_limiter;
    bit  rf_on;

    // RF amplitude, pinned to vrf0 at the fit point
    assign power = dbm_to_watts(pin_dbm);
    assign rf_on = pin_dbm >= PIN_OFF_DBM;
    assign vrf   = rf_on ? vrf0 * source_amplitude(power) * match_gain(freq, g_in, c_in)
                           / fit_amplitude
                         : 0.0;

    // multiplier lines
    assign i_low  = (voc_low  + STEP_GAIN * (vrf - vrf0) - vstore) / rout_low;
    assign i_high = (voc_high + STEP_GAIN * (vrf - vrf0) - vstore) / rout_high;
    assign i_line = vstore > v_bias ? larger(i_high, i_low) : i_low;

    // The lines run negative well below the fit power, where the multiplier
    // blocks instead, so its current is held at zero there.
    assign i_multiplier = rf_on ? larger(i_line, 0.0) : 0.0;

    // housekeeping and limiter
    assign i_housekeeping = larger(ihk0 + ghk * vstore, 0.0);
    assign i_limiter      = i_clamp * $exp((vstore - v_clamp) / v_slope);

    assign icharge = loaded ? i_multiplier - i_housekeeping - i_limiter : 0.0;

    // ------------------------------------------------------------------------
    // Monitor
    // ------------------------------------------------------------------------
    initial en = 1'b0;

    always @(vstore, range, loaded) begin
        if (loaded) begin
            if (!en && vstore >= (range ? wake1 : wake0))
                en = 1'b1;
            else if (en && vstore < (range ? sleep1 : sleep0))
                en = 1'b0;
        end
    end

endmodule
