// ----------------------------------------------------------------------------
// nunrect_bench.sv  Held charge current and enable time of the model
// ----------------------------------------------------------------------------
`timescale 1ns/1ps

module nunrect_bench;

    real  vstore  = 0.0;
    real  pin_dbm = 0.0;
    real  freq    = 0.0;
    logic range   = 1'b0;
    real  icharge;
    logic en;

    string  params;
    real    cstore = 100e-12;   // F
    real    tmax   = 200e-6;    // s
    real    dt     = 1e-9;      // s
    real    vheld  = 1.2;       // V
    real    enable_time;
    longint step, steps;
    string  trace;              // optional file of the charge from empty
    integer trace_fd = 0;
    longint trace_every;

    nunrect_model dut (.vstore, .pin_dbm, .freq, .range, .icharge, .en);

    initial begin

        // --------------------------------------------------------------------
        // Plusargs
        // --------------------------------------------------------------------
        if (!$value$plusargs("params=%s", params))
            $fatal(1, "nunrect_bench: no parameter file, give +params=FILE");
        dut.load_parameters(params);

        // power and frequency default to the fit point
        pin_dbm = dut.pin0_dbm;
        freq    = dut.freq0;
        void'($value$plusargs("pin_dbm=%f", pin_dbm));
        void'($value$plusargs("freq=%f",    freq));
        void'($value$plusargs("cstore=%f",  cstore));
        void'($value$plusargs("tmax=%f",    tmax));
        void'($value$plusargs("dt=%f",      dt));
        void'($value$plusargs("vheld=%f",   vheld));
        if (cstore <= 0.0 || tmax <= 0.0 || dt <= 0.0)
            $fatal(1, "nunrect_bench: cstore, tmax and dt must be positive");
        if ($value$plusargs("trace=%s", trace)) begin
            trace_fd = $fopen(trace, "w");
            if (trace_fd == 0)
                $fatal(1, "nunrect_bench: cannot write %s", trace);
            $fdisplay(trace_fd, "# t_us vstore_v en, every 0.1 us from an empty storage");
        end

        // --------------------------------------------------------------------
        // Held charge current
        // --------------------------------------------------------------------
        range  = 1'b1;
        vstore = vheld;
        #1;
        $display("charge_ua = %.4f", icharge * 1e6);

        // --------------------------------------------------------------------
        // Charge from empty
        // --------------------------------------------------------------------
        range  = 1'b0;
        vstore = 0.0;
        #1;

        // Every step takes 1 ns of simulation time whatever dt is, so the
        // monitor sees each new vstore and the enable time is counted in dt.
        steps       = longint'($ceil(tmax / dt));
        trace_every = longint'($ceil(100e-9 / dt));
        enable_time = tmax;
        for (step = 1; step <= steps && !en; step++) begin
            vstore = vstore + icharge * dt / cstore;

            // the storage cannot be drawn below ground
            if (vstore < 0.0)
                vstore = 0.0;

            #1;
            if (en)
                enable_time = step * dt;
            if (trace_fd != 0 && (step % trace_every == 0 || en))
                $fdisplay(trace_fd, "%.4f %.5f %0d", step * dt * 1e6, vstore, en);
        end
        if (trace_fd != 0)
            $fclose(trace_fd);

        $display("enable_us = %.4f", enable_time * 1e6);
        $display("enabled = %0d", en);
        $display("vstore_end_v = %.4f", vstore);
        $finish(0);
    end

endmodule
