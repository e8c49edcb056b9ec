// Real-number model of the dogwatch_adc modulator, one clock cycle a step, written in charge.
`timescale 1ns / 1ps

module dogwatch_modulator (
    input  logic       clk,
    input  logic       rst,
    input  logic       cal,
    input  logic       lowrange,
    input  logic [5:0] trim,
    input  real        vin,        // differential input, V
    input  real        offset,     // added input-referred offset, V
    output logic       bitstream
);

    // PARAMETERS
    // Each is a state step per cycle in units of the 0.9 V differential reference. The states are the integrators' differential outputs over 0.9 V, with the
    // first stage's inversion taken out.
    real fullscale_file = 0.0;  // 0 where the file names no range
    real input_gain = 0.2;
    real reference_gain = 0.2;
    real offset1 = 0.0;
    real offset_cal1 = 0.0;     // offset1 with CAL high, where the input select holds VCM
    bit offset_cal1_given = 0;
    real leak1 = 0.0;
    real settling1 = 0.0;
    real noise1 = 0.0;
    real gain2 = 0.4;
    real reference_gain2 = 0.08;
    real offset2 = 0.0;
    real leak2 = 0.0;
    real settling2 = 0.0;
    real noise2 = 0.0;
    real comparator_offset = 0.0;
    real trim_charge [64];
    real bit_delay_ns = 8.0;
    bit noise_on = 1;

    // STATES
    real x1, x2;
    real step1, step2;          // last cycle's steps, for the settling tails
    real y;
    longint unsigned seed = 64'h2545F4914F6CDD1D;

    // PARAMETER FILE
    // Lines of "name value"; a line starting with # is a comment. fullscale_v, where given,
    // must agree with LOWRANGE, and trim_step_uv is for reading only.
    initial begin
        string path, line, name;
        int file, noise_flag;
        longint unsigned seed_value;
        real value;

        x1 = 0.0;
        x2 = 0.0;
        step1 = 0.0;
        step2 = 0.0;
        y = -1.0;
        for (int k = 0; k < 64; k++) trim_charge[k] = 0.0;
        if (!$value$plusargs("parameters=%s", path)) path = "model_parameters.txt";
        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "model: cannot open parameter file %s", path);
        while ($fgets(line, file) > 0) begin
            if (line.len() < 2 || line.substr(0, 0) == "#") continue;
            if ($sscanf(line, "%s %f", name, value) != 2)
                $fatal(1, "model: unreadable line in %s: %s", path, line);
            assign_parameter(name, value);
        end
        $fclose(file);

        if ($value$plusargs("noise=%d", noise_flag)) noise_on = (noise_flag != 0);
        if ($value$plusargs("seed=%d", seed_value)) seed = seed_value ^ 64'h2545F4914F6CDD1D;
        if (seed == 0) seed = 64'h2545F4914F6CDD1D;
        void'($value$plusargs("bit_delay_ns=%f", bit_delay_ns));
        bitstream = 1'b0;
    end

    function automatic void assign_parameter(string name, real value);
        int code;
        if (name == "fullscale_v") fullscale_file = value;
        else if (name == "trim_step_uv") ;
        else if (name == "input_gain") input_gain = value;
        else if (name == "reference_gain") reference_gain = value;
        else if (name == "offset1") offset1 = value;
        else if (name == "offset_cal1") begin
            offset_cal1 = value;
            offset_cal1_given = 1;
        end
        else if (name == "leak1") leak1 = value;
        else if (name == "settling1") settling1 = value;
        else if (name == "noise1") noise1 = value;
        else if (name == "gain2") gain2 = value;
        else if (name == "reference_gain2") reference_gain2 = value;
        else if (name == "offset2") offset2 = value;
        else if (name == "leak2") leak2 = value;
        else if (name == "settling2") settling2 = value;
        else if (name == "noise2") noise2 = value;
        else if (name == "comparator_offset") comparator_offset = value;
        else if ($sscanf(name, "trim_code_%d", code) == 1 && code >= 0 && code < 64)
            trim_charge[code] = value;
        else $fatal(1, "model: unknown parameter %s", name);
    endfunction

    // NOISE
    // xorshift64 with the Box-Muller transform, so a seed gives the same record in any simulator
    function automatic real uniform();
        seed ^= seed << 13;
        seed ^= seed >> 7;
        seed ^= seed << 17;
        return (real'(seed >> 11) + 0.5) / 9007199254740992.0;
    endfunction

    function automatic real gaussian();
        real radius, angle;
        radius = $sqrt(-2.0 * $ln(uniform()));
        angle = 6.283185307179586 * uniform();
        return radius * $cos(angle);
    endfunction

    // LOOP
    // A step arrives (1 - settling) in its own cycle and the rest in the next.
    always @(posedge clk) begin
        real fullscale, input_level, step;

        fullscale = lowrange ? 0.45 : 0.9;
        if (fullscale_file != 0.0 && fullscale_file != fullscale)
            $fatal(1, "model: LOWRANGE = %0d but the parameters are for a %.2f V full scale",
                   lowrange, fullscale_file);

        if (rst) begin
            x1 = 0.0;
            x2 = 0.0;
            step1 = 0.0;
            step2 = 0.0;
        end else begin
            // CAL moves the first integrator's own offset, so a run in CAL needs that offset
            if (cal && !offset_cal1_given)
                $fatal(1, "model: CAL is high but the parameters give no offset_cal1");
            input_level = (cal ? 0.0 : vin) + offset;

            step = input_gain * input_level / fullscale - reference_gain * y
                   + (cal ? offset_cal1 : offset1) + trim_charge[trim]
                   + (noise_on ? noise1 * gaussian() : 0.0);
            x1 = (1.0 - leak1) * x1 + (1.0 - settling1) * step + settling1 * step1;
            step1 = step;

            step = gain2 * x1 - reference_gain2 * y + offset2
                   + (noise_on ? noise2 * gaussian() : 0.0);
            x2 = (1.0 - leak2) * x2 + (1.0 - settling2) * step + settling2 * step2;
            step2 = step;
        end

        y = (x2 > comparator_offset) ? 1.0 : -1.0;
        bitstream <= #(bit_delay_ns) (y > 0.0);
    end

endmodule
