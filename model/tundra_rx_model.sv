// tundra-rx real-number model

module tundra_rx_model #(
    parameter int STEP_PS = 1
) (
    input  real        i_in,
    input  logic [3:0] code,
    input  logic       test_en,
    input  logic       cmp_strobe,
    output real        v_out,
    output logic       above_hi,
    output logic       above_lo
);

    timeunit 1ps;
    timeprecision 1ps;

    localparam real PI = 3.14159265358979;
    localparam real STEP_S = STEP_PS * 1.0e-12;

    // Parameters from the model bench's fit at tt_027C_1v80, extracted core
    // The model bench overrides each of them with a plusarg of the same name
    // (+f0_hz=4.5e8), and a testbench may also set them directly.
    real zt_ohm         = 2040.8;    // core transimpedance at DC
    real replica_zt_ohm = 2040.8;    // replicas' transimpedance, scaled to the core
    real v_dark         = 0.7302;    // output with no light
    real f0_hz          = 449.7e6;   // natural frequency of the pole pair
    real q              = 0.830;     // quality factor of the pole pair
    real expansion      = 0.0245;    // second-order term of the transfer, 1/V
    real v_swing        = 0.444;     // output swing at full compression
    real knee           = 26.1;      // sharpness of the compression knee
    real noise_white    = 1.69e-23;  // input noise density, A^2/Hz
    real noise_f2       = 3.33e-40;  // input noise density rising with f^2, A^2/Hz^3
    real unit_a         = 6.25e-6;   // test DAC unit
    real window_hi      = 3.5;       // high replica's injection, in units
    real window_lo      = 11.5;      // low replica's injection, in units
    real offset_v       = 0.0;       // comparator offset at the output
    longint unsigned seed = 64'd1;

    // State of the pole pair and the noise generator
    real level;
    real slope;
    real colour_last;
    longint unsigned state;

    // Read the fitted parameters
    // The replicas follow a fitted core transimpedance unless given their own.
    // Without plusargs nothing is written here, so a testbench's own settings
    // at time 0 stand.
    initial begin
        if (read_plusarg("zt_ohm", zt_ohm)) replica_zt_ohm = zt_ohm;
        void'(read_plusarg("replica_zt_ohm", replica_zt_ohm));
        void'(read_plusarg("v_dark", v_dark));
        void'(read_plusarg("f0_hz", f0_hz));
        void'(read_plusarg("q", q));
        void'(read_plusarg("expansion", expansion));
        void'(read_plusarg("v_swing", v_swing));
        void'(read_plusarg("knee", knee));
        void'(read_plusarg("noise_white", noise_white));
        void'(read_plusarg("noise_f2", noise_f2));
        void'(read_plusarg("unit_a", unit_a));
        void'(read_plusarg("window_hi", window_hi));
        void'(read_plusarg("window_lo", window_lo));
        void'(read_plusarg("offset_v", offset_v));
        void'($value$plusargs("seed=%d", seed));
        state = seed ^ 64'h9e3779b97f4a7c15;
        level = 0.0;
        slope = 0.0;
        colour_last = 0.0;
        v_out = v_dark;
        above_hi = 1'b0;
        above_lo = 1'b0;
    end

    function automatic bit read_plusarg(input string name, inout real value);
        real given;
        if (!$value$plusargs({name, "=%f"}, given)) return 1'b0;
        value = given;
        return 1'b1;
    endfunction

    // Draw a uniform number in (0, 1)
    function automatic real uniform();
        state = state ^ (state << 13);
        state = state ^ (state >> 7);
        state = state ^ (state << 17);
        return (real'(state >> 11) + 0.5) / 9007199254740992.0;
    endfunction

    // Draw a unit normal number
    function automatic real normal();
        return $sqrt(-2.0 * $ln(uniform())) * $cos(2.0 * PI * uniform());
    endfunction

    // Bend the drive and compress it softly towards the swing
    // x / (1 + |x|^n)^(1/n) is linear for small x and limits at 1.
    function automatic real transfer(real drive);
        real x;
        if (v_swing <= 0.0) return 0.0;
        x = (drive + expansion * drive * drive) / v_swing;
        return v_swing * x / ((1.0 + (x < 0.0 ? -x : x) ** knee) ** (1.0 / knee));
    endfunction

    // Step the receiver
    always #(STEP_PS) begin
        real current, drive, white, colour, noise, omega;

        // add the test current
        current = i_in;
        if (test_en) current = current + unit_a * real'(code);

        // draw the input-referred noise
        // The f^2 part is a differentiated white sequence of unit density.
        white = $sqrt(noise_white / (2.0 * STEP_S)) * normal();
        colour = $sqrt(1.0 / (2.0 * STEP_S)) * normal();
        noise = white + $sqrt(noise_f2) / (2.0 * PI) * (colour - colour_last) / STEP_S;
        colour_last = colour;

        // drive the pole pair
        drive = transfer(zt_ohm * current) + zt_ohm * noise;
        omega = 2.0 * PI * f0_hz;
        slope = slope + STEP_S * (omega * omega * (drive - level) - omega / q * slope);
        level = level + STEP_S * slope;
        v_out = v_dark - level;
    end

    // Latch the window comparators
    // The replicas sit where the core's output sits at 3.5 and 11.5 units.
    always @(posedge cmp_strobe) begin
        above_hi <= v_out + offset_v > v_dark - transfer(replica_zt_ohm * window_hi * unit_a);
        above_lo <= v_out + offset_v > v_dark - transfer(replica_zt_ohm * window_lo * unit_a);
    end

endmodule
