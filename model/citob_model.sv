// ----------------------------------------------------------------------------
// citob_model.sv  Real-number model of CITOB with its sequencer
// ----------------------------------------------------------------------------
`timescale 1ns/1ps

module citob_model (
    input  logic clk,
    input  logic pd,
    input  logic por_n,
    input  logic unity,
    input  real  vin,
    input  real  vcm,
    output real  vout,
    output logic bias_en,
    output logic amp_en,
    output logic out_en,
    output logic ready,
    output logic valid
);

    // ---- Parameters ----
    // The defaults are the typical corner's fit on the extracted core
    // (model/fit.tcl at tt), without its tables. The fit passes every
    // corner's own values as plusargs.
    real   vdd            = 1.8;        // V
    real   bias_settle_us = 2.71;       // BIAS_EN to the bias lines within 1%
    real   load_tau_ns    = 200.0;      // 10 kOhm and 20 pF, OUT at high impedance

    // Inverting mode, UNITY low
    real   gain           = -0.99487;   // DC transfer slope at VCM, 100 Ohm source
    real   offset         = 0.00008;    // V at OUT, DC transfer at VCM
    real   hd2_coeff      = 1.79e-5;    // 1/V, DC transfer residual, square term
    real   hd3_coeff      = 2.50e-5;    // 1/V^2, DC transfer residual, cube term
    real   ugf_hz         = 4.152e6;    // amplifier, |T(10 kHz)| * 10 kHz / beta
    real   a0_db          = 83.3;       // amplifier, |T| at 1 Hz over beta
    real   p2_hz          = 6.547e6;    // from the loop's phase at its crossover, 20 pF
    real   slew_rise      = 3.00;       // V/us, 20% to 80% of a 1.2 V output step
    real   slew_fall      = 2.96;       // V/us
    real   out_high       = 1.792;      // V, highest OUT with IN at VSS
    real   out_low        = 0.018;      // V, lowest OUT with IN at VDD
    string gain_table     = "";         // |T(10 kHz)| against OUT about VCM

    // Follower mode, UNITY high
    real   follow_ugf_hz    = 2.19e6;   // |T(10 kHz)| * 10 kHz at VCM
    real   follow_a0_db     = 85.3;     // |T| at 1 Hz
    real   follow_p2_hz     = 7.4e6;    // from the loop's phase at its crossover, 20 pF
    real   follow_slew_rise = 3.00;     // V/us
    real   follow_slew_fall = 2.96;     // V/us
    real   follow_out_high  = 1.795;    // V, OUT with IN at VDD
    real   follow_out_low   = 0.012;    // V, OUT with IN at VSS
    real   mode_delay_ns    = 7.0;      // analog UNITY to OUT leaving its level
    string follow_table     = "";       // |T(10 kHz)| against IN about VCM
    string follow_offset    = "";       // OUT - IN against IN about VCM, DC

    // ---- Tables ----
    // Each table is rows of a level about VCM and a value, rising in level,
    // read at the level by linear interpolation and held beyond its ends. A
    // missing table reads as its default everywhere.
    localparam int TABLES      = 3;
    localparam int TABLE_SIZE  = 1024;
    localparam int GAIN        = 0;
    localparam int FOLLOW_GAIN = 1;
    localparam int FOLLOW_VOS  = 2;

    real level [TABLES][TABLE_SIZE];
    real value [TABLES][TABLE_SIZE];
    int  rows  [TABLES] = '{0, 0, 0};

    function automatic real lookup(input int kind, input real at, input real fallback);
        int low;
        int high;
        int middle;
        high = rows[kind] - 1;
        if (high < 1)                   return fallback;
        if (at <= level[kind][0])       return value[kind][0];
        if (at >= level[kind][high])    return value[kind][high];
        low = 0;
        while (high - low > 1) begin
            middle = (low + high) / 2;
            if (at < level[kind][middle]) high = middle;
            else                          low  = middle;
        end
        return value[kind][low] + (value[kind][high] - value[kind][low])
               * (at - level[kind][low]) / (level[kind][high] - level[kind][low]);
    endfunction

    task automatic read_table(input int kind, input string name);
        int  file;
        int  count;
        real row_level;
        real row_value;
        if (name == "") return;
        file = $fopen(name, "r");
        if (file == 0) begin
            $display("Error: citob_model: table %0s can't be opened", name);
            $fatal(1);
        end
        while (rows[kind] < TABLE_SIZE) begin
            count = $fscanf(file, "%f %f\n", row_level, row_value);
            if (count != 2) break;
            if (rows[kind] > 0 && row_level <= level[kind][rows[kind]-1]) begin
                $display("Error: citob_model: table %0s does not rise at row %0d", name, rows[kind]);
                $fatal(1);
            end
            level[kind][rows[kind]] = row_level;
            value[kind][rows[kind]] = row_value;
            rows[kind]++;
        end
        if (!$feof(file) || rows[kind] < 2) begin
            $display("Error: citob_model: table %0s is unreadable after row %0d", name, rows[kind]);
            $fatal(1);
        end
        $fclose(file);
    endtask

    initial begin : read_parameters
        void'($value$plusargs("vdd=%f",              vdd));
        void'($value$plusargs("bias_settle_us=%f",   bias_settle_us));
        void'($value$plusargs("load_tau_ns=%f",      load_tau_ns));
        void'($value$plusargs("gain=%f",             gain));
        void'($value$plusargs("offset=%f",           offset));
        void'($value$plusargs("hd2_coeff=%f",        hd2_coeff));
        void'($value$plusargs("hd3_coeff=%f",        hd3_coeff));
        void'($value$plusargs("ugf_hz=%f",           ugf_hz));
        void'($value$plusargs("a0_db=%f",            a0_db));
        void'($value$plusargs("p2_hz=%f",            p2_hz));
        void'($value$plusargs("slew_rise=%f",        slew_rise));
        void'($value$plusargs("slew_fall=%f",        slew_fall));
        void'($value$plusargs("out_high=%f",         out_high));
        void'($value$plusargs("out_low=%f",          out_low));
        void'($value$plusargs("gain_table=%s",       gain_table));
        void'($value$plusargs("follow_ugf_hz=%f",    follow_ugf_hz));
        void'($value$plusargs("follow_a0_db=%f",     follow_a0_db));
        void'($value$plusargs("follow_p2_hz=%f",     follow_p2_hz));
        void'($value$plusargs("follow_slew_rise=%f", follow_slew_rise));
        void'($value$plusargs("follow_slew_fall=%f", follow_slew_fall));
        void'($value$plusargs("follow_out_high=%f",  follow_out_high));
        void'($value$plusargs("follow_out_low=%f",   follow_out_low));
        void'($value$plusargs("mode_delay_ns=%f",    mode_delay_ns));
        void'($value$plusargs("follow_table=%s",     follow_table));
        void'($value$plusargs("follow_offset=%s",    follow_offset));
        read_table(GAIN,        gain_table);
        read_table(FOLLOW_GAIN, follow_table);
        read_table(FOLLOW_VOS,  follow_offset);
    end

    // ---- Sequencer ----
    logic unity_sync;

    citob_seq sequencer (
        .clk        (clk),
        .pd         (pd),
        .por_n      (por_n),
        .unity      (unity),
        .bias_en    (bias_en),
        .amp_en     (amp_en),
        .out_en     (out_en),
        .ready      (ready),
        .unity_sync (unity_sync)
    );

    // ---- Bias start-up ----
    realtime bias_since = 0;
    logic    bias_good  = 1'b0;

    always @(bias_en) bias_since = $realtime;

    // ---- Mode ----
    // The analog blocks take the synchronised UNITY, and their tails change
    // over mode_delay_ns later.
    realtime mode_since = 0;
    logic    follower   = 1'b0;

    always @(unity_sync) mode_since = $realtime;

    // ---- Amplifier ----
    // Inverting: e = -(ratio*x + y)/(1 + ratio), with x = VIN - VCM and y
    // the loop's output about VCM. Follower: e = x + vos(x) - y. The first
    // stage integrates e at 2*pi times the mode's gain-bandwidth and its
    // table's ratio at the level, with its DC gain set by a leak, and moves
    // no faster than the mode's slew rates. The second pole follows it. In
    // the inverting mode OUT adds the DC transfer's residual terms, and in
    // the follower vos(x) carries them. OUT stops at the clipping levels.
    localparam real STEP_NS = 10.0;
    localparam real PI      = 3.14159265358979;

    real step_s;
    real beta;
    real ratio_rf;
    real omega_u;
    real omega_p1;
    real p2_share;
    real follow_omega_u;
    real follow_omega_p1;
    real follow_p2_share;
    real follow_a0;
    real load_share;
    real x;
    real loop_ratio;
    real rate;
    real share;
    real vos;
    real error_in;
    real stage  = 0.0;
    real y      = 0.0;
    real change;
    real target;
    real settled;
    real y_low;
    real y_high;

    function automatic real clip(input real value_in, input real low, input real high);
        return value_in < low ? low : (value_in > high ? high : value_in);
    endfunction

    function automatic real shape(input real loop_out);
        return vcm + offset + loop_out + hd2_coeff * loop_out * loop_out
               + hd3_coeff * loop_out * loop_out * loop_out;
    endfunction

    initial begin
        #0;
        step_s          = STEP_NS * 1e-9;
        ratio_rf        = -gain;
        beta            = 1.0 / (1.0 + ratio_rf);
        omega_u         = 2.0 * PI * ugf_hz;
        omega_p1        = omega_u / (10.0 ** (a0_db / 20.0));
        // DC gain of the loop restores the fitted closed-loop gain
        ratio_rf        = ratio_rf * (1.0 + 1.0 / (beta * 10.0 ** (a0_db / 20.0)));
        p2_share        = 1.0 - $exp(-2.0 * PI * p2_hz * step_s);
        follow_a0       = 10.0 ** (follow_a0_db / 20.0);
        follow_omega_u  = 2.0 * PI * follow_ugf_hz;
        follow_omega_p1 = follow_omega_u / follow_a0;
        follow_p2_share = 1.0 - $exp(-2.0 * PI * follow_p2_hz * step_s);
        load_share      = 1.0 - $exp(-STEP_NS / load_tau_ns);
        vout            = vdd / 2.0;
        valid           = 1'b0;
        forever begin
            #(STEP_NS);
            bias_good = bias_en && ($realtime - bias_since >= bias_settle_us * 1e3);
            // y is OUT about VCM less the inverting offset, so it moves by
            // that offset when the mode changes.
            if (follower !== unity_sync && $realtime - mode_since >= mode_delay_ns) begin
                follower = unity_sync;
                change   = follower ? offset : -offset;
                y        = y + change;
                stage    = stage + change;
            end
            x = vin - vcm;

            if (follower) begin
                y_low  = follow_out_low  - vcm;
                y_high = follow_out_high - vcm;
                vos    = lookup(FOLLOW_VOS, x, 0.0);
                target = vcm + clip(x + vos, y_low, y_high);
            end else begin
                y_low  = out_low  - vcm - offset;
                y_high = out_high - vcm - offset;
                target = shape(clip(gain * x, y_low, y_high));
            end

            if (out_en && amp_en && bias_good) begin
                if (follower) begin
                    // The table's DC error already holds the loop's own, so
                    // the leak's share is given back to the input.
                    loop_ratio = lookup(FOLLOW_GAIN, x, 1.0);
                    error_in   = x + vos - y + y / (follow_a0 * loop_ratio);
                    rate       = follow_omega_u * loop_ratio;
                    change     = (rate * error_in - follow_omega_p1 * stage) * step_s;
                    change     = clip(change, -follow_slew_fall * 1e6 * step_s,
                                      follow_slew_rise * 1e6 * step_s);
                    share      = follow_p2_share;
                end else begin
                    error_in   = -(ratio_rf * x + y) / (1.0 + ratio_rf);
                    rate       = omega_u * lookup(GAIN, y, 1.0);
                    change     = (rate * error_in - omega_p1 * stage) * step_s;
                    change     = clip(change, -slew_fall * 1e6 * step_s, slew_rise * 1e6 * step_s);
                    share      = p2_share;
                end
                stage = clip(stage + change, y_low, y_high);
                y     = clip(y + (stage - y) * share, y_low, y_high);
                vout  = follower ? vcm + y : shape(y);
            end else begin
                // High impedance: the load returns OUT to mid-supply, and
                // the loop starts from wherever OUT is when OUT_EN rises.
                vout  = vout + (vdd / 2.0 - vout) * load_share;
                y     = follower ? vout - vcm : vout - vcm - offset;
                stage = y;
            end

            settled = (vout > target) ? vout - target : target - vout;
            valid   = out_en && amp_en && bias_good && (settled < 1e-3);
        end
    end

endmodule
