// ----------------------------------------------------------------------------
// citob_model.sv  Real-number model of CITOB with its sequencer
// ----------------------------------------------------------------------------
`timescale 1ns/1ps

module citob_model (
    input  logic clk,
    input  logic pd,
    input  logic por_n,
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
    // (model/fit.tcl at tt, from make sweep), without its gain table. The
    // fit passes every corner's own values as plusargs.
    real   vdd            = 1.8;        // V
    real   gain           = -0.99487;   // DC transfer slope at VCM, 100 Ohm source
    real   offset         = 0.00005;    // V at OUT, DC transfer at VCM
    real   hd2_coeff      = 1.80e-5;    // 1/V, DC transfer residual, square term
    real   hd3_coeff      = 2.48e-5;    // 1/V^2, DC transfer residual, cube term
    real   ugf_hz         = 4.217e6;    // amplifier, |T(10 kHz)| * 10 kHz / beta
    real   a0_db          = 83.3;       // amplifier, |T| at 1 Hz over beta
    real   p2_hz          = 6.435e6;    // from the loop's phase at its crossover, 20 pF
    real   slew_rise      = 3.14;       // V/us, 20% to 80% of a 1.2 V output step
    real   slew_fall      = 3.05;       // V/us
    real   out_high       = 1.792;      // V, highest OUT with IN at VSS
    real   out_low        = 0.018;      // V, lowest OUT with IN at VDD
    real   bias_settle_us = 2.63;       // BIAS_EN to the bias lines within 1%
    real   load_tau_ns    = 200.0;      // 10 kOhm and 20 pF, OUT at high impedance
    string gain_table     = "";         // |T(10 kHz)| against output level

    // ---- Loop gain against output level ----
    // Each row is an output level about VCM and |T| there over |T| at VCM,
    // from the loop gain at 10 kHz with OUT held at that level. Without a
    // table the loop gain is flat.
    localparam int TABLE_SIZE = 64;
    real level [TABLE_SIZE];
    real ratio [TABLE_SIZE];
    int  rows = 0;

    function automatic real gain_ratio(input real y);
        int i;
        if (rows < 2)          return 1.0;
        if (y <= level[0])     return ratio[0];
        if (y >= level[rows-1]) return ratio[rows-1];
        for (i = 1; i < rows; i++)
            if (y <= level[i])
                return ratio[i-1] + (ratio[i] - ratio[i-1])
                       * (y - level[i-1]) / (level[i] - level[i-1]);
        return ratio[rows-1];
    endfunction

    initial begin : read_parameters
        int file;
        int count;
        real row_level;
        real row_ratio;
        void'($value$plusargs("vdd=%f",            vdd));
        void'($value$plusargs("gain=%f",           gain));
        void'($value$plusargs("offset=%f",         offset));
        void'($value$plusargs("hd2_coeff=%f",      hd2_coeff));
        void'($value$plusargs("hd3_coeff=%f",      hd3_coeff));
        void'($value$plusargs("ugf_hz=%f",         ugf_hz));
        void'($value$plusargs("a0_db=%f",          a0_db));
        void'($value$plusargs("p2_hz=%f",          p2_hz));
        void'($value$plusargs("slew_rise=%f",      slew_rise));
        void'($value$plusargs("slew_fall=%f",      slew_fall));
        void'($value$plusargs("out_high=%f",       out_high));
        void'($value$plusargs("out_low=%f",        out_low));
        void'($value$plusargs("bias_settle_us=%f", bias_settle_us));
        void'($value$plusargs("load_tau_ns=%f",    load_tau_ns));
        void'($value$plusargs("gain_table=%s",     gain_table));
        if (gain_table != "") begin
            file = $fopen(gain_table, "r");
            if (file == 0) begin
                $display("Error: citob_model: gain table %0s can't be opened", gain_table);
                $fatal(1);
            end
            while (rows < TABLE_SIZE) begin
                count = $fscanf(file, "%f %f\n", row_level, row_ratio);
                if (count != 2) break;
                level[rows] = row_level;
                ratio[rows] = row_ratio;
                rows++;
            end
            if (!$feof(file) || rows < 2) begin
                $display("Error: citob_model: gain table %0s is unreadable after row %0d",
                         gain_table, rows);
                $fatal(1);
            end
            $fclose(file);
        end
    end

    // ---- Sequencer ----
    // The model covers the inverting mode, so UNITY is held low.
    citob_seq sequencer (
        .clk        (clk),
        .pd         (pd),
        .por_n      (por_n),
        .unity      (1'b0),
        .bias_en    (bias_en),
        .amp_en     (amp_en),
        .out_en     (out_en),
        .ready      (ready),
        .unity_sync ()
    );

    // ---- Bias start-up ----
    realtime bias_since = 0;
    logic    bias_good  = 1'b0;

    always @(bias_en) bias_since = $realtime;

    // ---- Amplifier ----
    // Feedback: e = -(ratio*x + y)/(1 + ratio), with x = VIN - VCM and y the
    // loop's output about VCM. The first stage integrates e at 2*pi*ugf_hz
    // times the level's gain ratio, with its DC gain set by a leak, and moves
    // no faster than the slew rates. The second pole follows it, and OUT
    // adds the DC transfer's residual terms and stops at the clipping levels.
    localparam real STEP_NS = 10.0;
    localparam real PI      = 3.14159265358979;

    real step_s;
    real beta;
    real ratio_rf;
    real omega_u;
    real omega_p1;
    real p2_share;
    real load_share;
    real x;
    real error_in;
    real stage  = 0.0;
    real y      = 0.0;
    real change;
    real target;
    real settled;
    real y_low;
    real y_high;

    function automatic real clip(input real value, input real low, input real high);
        return value < low ? low : (value > high ? high : value);
    endfunction

    function automatic real shape(input real loop_out);
        return vcm + offset + loop_out + hd2_coeff * loop_out * loop_out
               + hd3_coeff * loop_out * loop_out * loop_out;
    endfunction

    initial begin
        #0;
        step_s     = STEP_NS * 1e-9;
        ratio_rf   = -gain;
        beta       = 1.0 / (1.0 + ratio_rf);
        omega_u    = 2.0 * PI * ugf_hz;
        omega_p1   = omega_u / (10.0 ** (a0_db / 20.0));
        // DC gain of the loop restores the fitted closed-loop gain
        ratio_rf   = ratio_rf * (1.0 + 1.0 / (beta * 10.0 ** (a0_db / 20.0)));
        p2_share   = 1.0 - $exp(-2.0 * PI * p2_hz * step_s);
        load_share = 1.0 - $exp(-STEP_NS / load_tau_ns);
        vout       = vdd / 2.0;
        valid      = 1'b0;
        forever begin
            #(STEP_NS);
            bias_good = bias_en && ($realtime - bias_since >= bias_settle_us * 1e3);
            y_low  = out_low  - vcm - offset;
            y_high = out_high - vcm - offset;
            x = vin - vcm;

            if (out_en && amp_en && bias_good) begin
                error_in = -(ratio_rf * x + y) / (1.0 + ratio_rf);
                change   = (omega_u * gain_ratio(y) * error_in - omega_p1 * stage) * step_s;
                change   = clip(change, -slew_fall * 1e6 * step_s, slew_rise * 1e6 * step_s);
                stage    = clip(stage + change, y_low, y_high);
                y        = clip(y + (stage - y) * p2_share, y_low, y_high);
                vout     = shape(y);
            end else begin
                // High impedance: the load returns OUT to mid-supply, and
                // the loop starts from wherever OUT is when OUT_EN rises.
                vout  = vout + (vdd / 2.0 - vout) * load_share;
                y     = vout - vcm - offset;
                stage = y;
            end

            target  = shape(clip(gain * x, y_low, y_high));
            settled = (vout > target) ? vout - target : target - vout;
            valid   = out_en && amp_en && bias_good && (settled < 1e-3);
        end
    end

endmodule
