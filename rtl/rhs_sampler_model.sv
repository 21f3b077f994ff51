`timescale 1ns/1ps

// Real-number model of the sampler. The sample taken as phi_se falls is each side's input
// tracked through S1 and C, less the auxiliary loop's virtual-ground error, which follows the
// slope and curvature of the differential input. The held value is that sample through the
// static errors, and the output slews and settles to it in the hold phase and keeps it through
// the next sample phase.
module rhs_sampler_model #(
    // typical corner
    parameter real VCM              = 0.6,
    parameter real OFFSET           = -1e-5,
    parameter real GAIN_ERROR       = -2.8e-4,
    parameter real PEDESTAL         = -2e-5,
    parameter real HELD_A2          = -2e-5,
    parameter real HELD_A3          = 2e-4,
    parameter real CSAMPLE          = 1.245e-12,
    parameter real RSOURCE          = 500.0,
    parameter real RON0             = 54.0,
    parameter real RON1             = 16.0,
    parameter real RON2             = 2.0,
    parameter real AUX_SLOPE        = 4.7e-10,
    parameter real AUX_CURVE        = 1.2e-17,
    parameter real AUX_CURVE_SLOPE2 = 4e-33,
    parameter real AUX_SLOPE3       = 8e-26,
    parameter real TAU_HOLD         = 2.1e-9,
    parameter real SLEW             = 4.6e7,
    parameter real HOLD_DELAY       = 2.8e-9,
    parameter real VOS              = 0.0,
    // The wake preset parks the first four samples after PD falls, so the fifth rising edge
    // transfers the first one.
    parameter int  FIRST_EDGE       = 5,
    parameter real STEP_NS          = 0.5
) (
    input  logic clk,
    input  logic pd,
    input  logic park,
    input  logic tcon,
    input  real  inp,
    input  real  inn,
    output real  outp,
    output real  outn,
    output real  atbp,
    output real  atbn
);

    real vcm = VCM;
    real offset = OFFSET;
    real gain_error = GAIN_ERROR;
    real pedestal = PEDESTAL;
    real held_a2 = HELD_A2;
    real held_a3 = HELD_A3;
    real csample = CSAMPLE;
    real rsource = RSOURCE;
    real ron0 = RON0;
    real ron1 = RON1;
    real ron2 = RON2;
    real tau_hold = TAU_HOLD;
    real slew = SLEW;
    real hold_delay = HOLD_DELAY;
    real aux_slope = AUX_SLOPE;
    real aux_curve = AUX_CURVE;
    real aux_curve_slope2 = AUX_CURVE_SLOPE2;
    real aux_slope3 = AUX_SLOPE3;
    real vos = VOS;

    // parameter file
    initial begin : read_params
        string path;
        string line;
        string name;
        real value;
        int fd;
        int fields;

        if ($value$plusargs("params=%s", path)) begin
            fd = $fopen(path, "r");
            if (fd == 0) $fatal(1, "rhs_sampler_model: cannot open %s", path);
            while (!$feof(fd)) begin
                line = "";
                if ($fgets(line, fd) == 0) break;
                if (line.len() > 0 && line[line.len() - 1] == 8'h0a) line = line.substr(0, line.len() - 2);
                fields = $sscanf(line, "%s %f", name, value);
                if (fields <= 0 || name.substr(0, 0) == "#") continue;
                if (fields != 2) $fatal(1, "rhs_sampler_model: unreadable line '%s' in %s", line, path);
                if (name == "vcm") vcm = value;
                else if (name == "offset") offset = value;
                else if (name == "gain_error") gain_error = value;
                else if (name == "pedestal") pedestal = value;
                else if (name == "held_a2") held_a2 = value;
                else if (name == "held_a3") held_a3 = value;
                else if (name == "csample") csample = value;
                else if (name == "rsource") rsource = value;
                else if (name == "ron0") ron0 = value;
                else if (name == "ron1") ron1 = value;
                else if (name == "ron2") ron2 = value;
                else if (name == "tau_hold") tau_hold = value;
                else if (name == "slew") slew = value;
                else if (name == "hold_delay") hold_delay = value;
                else if (name == "aux_slope") aux_slope = value;
                else if (name == "aux_curve") aux_curve = value;
                else if (name == "aux_curve_slope2") aux_curve_slope2 = value;
                else if (name == "aux_slope3") aux_slope3 = value;
                else if (name == "vos") vos = value;
                else $fatal(1, "rhs_sampler_model: unknown parameter '%s' in %s", name, path);
            end
            $fclose(fd);
        end
        if (tau_hold <= 0.0 || slew <= 0.0 || csample <= 0.0 || hold_delay <= 0.0)
            $fatal(1, "rhs_sampler_model: tau_hold, slew, csample and hold_delay must be positive");
    end

    // input slopes from the last two input updates
    // A slope is only trusted over a short span, so a DC step seen long ago reads as zero.
    localparam real SLOPE_SPAN_NS = 5.0;

    real inp_last, inp_time, inp_slope;
    real inn_last, inn_time, inn_slope;

    initial begin
        inp_time = -1.0;
        inn_time = -1.0;
        inp_slope = 0.0;
        inn_slope = 0.0;
    end

    always @(inp) begin
        if (inp_time >= 0.0 && $realtime > inp_time && $realtime - inp_time <= SLOPE_SPAN_NS)
            inp_slope = (inp - inp_last) / (($realtime - inp_time) * 1e-9);
        else
            inp_slope = 0.0;
        inp_last = inp;
        inp_time = $realtime;
    end

    always @(inn) begin
        if (inn_time >= 0.0 && $realtime > inn_time && $realtime - inn_time <= SLOPE_SPAN_NS)
            inn_slope = (inn - inn_last) / (($realtime - inn_time) * 1e-9);
        else
            inn_slope = 0.0;
        inn_last = inn;
        inn_time = $realtime;
    end

    // differential input: the last three updates give slope and curvature
    real diff_value [0:2];
    real diff_time [0:2];
    int  diff_count;

    initial diff_count = 0;

    always @(inp or inn) begin
        if (diff_count > 0 && $realtime == diff_time[0]) begin
            diff_value[0] = inp - inn;
        end else begin
            diff_value[2] = diff_value[1];
            diff_time[2] = diff_time[1];
            diff_value[1] = diff_value[0];
            diff_time[1] = diff_time[0];
            diff_value[0] = inp - inn;
            diff_time[0] = $realtime;
            if (diff_count < 3) diff_count = diff_count + 1;
        end
    end

    real diff_slope, diff_curve;

    task automatic differentiate;
        real first, second;
        diff_slope = 0.0;
        diff_curve = 0.0;
        if (diff_count == 3 && $realtime - diff_time[0] <= SLOPE_SPAN_NS
            && diff_time[0] - diff_time[2] <= SLOPE_SPAN_NS) begin
            first = (diff_value[0] - diff_value[1]) / ((diff_time[0] - diff_time[1]) * 1e-9);
            second = (diff_value[1] - diff_value[2]) / ((diff_time[1] - diff_time[2]) * 1e-9);
            diff_curve = 2.0 * (first - second) / ((diff_time[0] - diff_time[2]) * 1e-9);
            diff_slope = first + 0.5 * diff_curve * (diff_time[0] - diff_time[1]) * 1e-9;
        end
    endtask

    function automatic real slope_now(input real slope, input real updated);
        return ($realtime - updated <= SLOPE_SPAN_NS) ? slope : 0.0;
    endfunction

    // tracking through S1
    function automatic real ron(input real v);
        real x;
        x = v - vcm;
        return ron0 + ron1 * x + ron2 * x * x;
    endfunction

    function automatic real tracked(input real v, input real slope);
        return v - (rsource + ron(v)) * csample * slope;
    endfunction

    // auxiliary virtual-ground error at the sampling edge
    function automatic real aux_error(input real slope, input real curve);
        return aux_slope * slope + aux_curve * curve + aux_curve_slope2 * curve * slope * slope
               + aux_slope3 * slope * slope * slope;
    endfunction

    // static held error
    function automatic real held_value(input real vin);
        return offset + pedestal + (1.0 + gain_error) * vin + held_a2 * vin * vin
               + held_a3 * vin * vin * vin;
    endfunction

    // hold-phase step: slew, then settle with tau_hold
    function automatic real settled(input real start, input real target, input real elapsed_ns);
        real step;
        real size;
        real direction;
        real knee;
        real t;

        t = elapsed_ns * 1e-9;
        if (t <= 0.0) return start;
        step = target - start;
        size = (step < 0.0) ? -step : step;
        direction = (step < 0.0) ? -1.0 : 1.0;
        knee = (size - slew * tau_hold) / slew;
        if (knee <= 0.0) return target - step * $exp(-t / tau_hold);
        if (t < knee) return start + direction * slew * t;
        return target - direction * slew * tau_hold * $exp(-(t - knee) / tau_hold);
    endfunction

    // sample, hold and park
    real vout;
    real start;
    real target;
    real hold_start;
    logic moving;
    int  edges;

    initial begin
        vout = 0.0;
        start = 0.0;
        target = 0.0;
        hold_start = 0.0;
        moving = 1'b0;
        edges = 0;
    end

    always @(posedge pd) begin
        vout = 0.0;
        start = 0.0;
        target = 0.0;
        moving = 1'b0;
        edges = 0;
    end

    always @(posedge clk) begin
        if (!pd && edges < FIRST_EDGE) edges = edges + 1;
        if (!pd && !park && edges >= FIRST_EDGE) begin
            differentiate();
            start = vout;
            target = held_value(tracked(inp, slope_now(inp_slope, inp_time))
                                - tracked(inn, slope_now(inn_slope, inn_time))
                                - aux_error(diff_slope, diff_curve));
            hold_start = $realtime + hold_delay * 1e9;
            moving = 1'b1;
        end
    end

    // The sample phase opens the main stage's input, so the output freezes where the hold
    // phase left it. PARK keeps the hold phase, so the output goes on settling.
    always @(negedge clk) begin
        if (moving && !park) begin
            vout = settled(start, target, $realtime - hold_start);
            moving = 1'b0;
        end
    end

    always begin
        #(STEP_NS);
        if (moving && !pd) vout = settled(start, target, $realtime - hold_start);
    end

    assign outp = pd ? vcm : vcm + 0.5 * vout;
    assign outn = pd ? vcm : vcm - 0.5 * vout;

    // test bus
    // The tester's 5 pF keeps the bus at its last level while the mux is open.
    real atb_diff;

    initial atb_diff = 0.0;

    always @(posedge tcon or negedge tcon or posedge pd or negedge pd) begin
        if (tcon && !pd) atb_diff = vos;
    end

    assign atbp = vcm + 0.5 * atb_diff;
    assign atbn = vcm - 0.5 * atb_diff;

endmodule
