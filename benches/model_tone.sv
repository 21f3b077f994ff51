`timescale 1ns/1ps

// Coherent tone through the sampler model, output written at every rising clock edge
module model_tone;

    real  period_ns = 100.0;
    real  amplitude = 0.8;
    real  input_cm = 0.6;
    int   cycles = 31;
    int   samples = 64;
    int   warmup = 8;
    string out_path;

    `include "model_dut.svh"

    // settings
    int fd;
    int rises;
    real frequency;

    initial begin
        void'($value$plusargs("cycles=%d", cycles));
        void'($value$plusargs("samples=%d", samples));
        void'($value$plusargs("warmup=%d", warmup));
        void'($value$plusargs("incm=%f", input_cm));
        if (!$value$plusargs("out=%s", out_path)) $fatal(1, "model_tone: +out=FILE is missing");
        fd = $fopen(out_path, "w");
        if (fd == 0) $fatal(1, "model_tone: cannot write %s", out_path);
        frequency = cycles / (samples * period_ns);
        rises = 0;
    end

    // PD for the first 10 ns, as in the transistor benches
    initial #10.1 pd = 1'b0;

    // clock crossing mid-rail at the middle of each 200 ps edge
    initial begin
        #(period_ns / 2 + 0.1);
        forever begin
            clk = 1'b1;
            #(period_ns / 2);
            clk = 1'b0;
            #(period_ns / 2);
        end
    end

    // input tone
    always begin
        inp = input_cm + 0.25 * amplitude * $sin(2.0 * 3.14159265358979 * frequency * $realtime);
        inn = input_cm - 0.25 * amplitude * $sin(2.0 * 3.14159265358979 * frequency * $realtime);
        #0.2;
    end

    // The output does not move until hold_delay after the edge, so it is still the held value.
    always @(posedge clk) begin
        $fdisplay(fd, "%.12e", outp - outn);
        rises = rises + 1;
        if (rises > warmup + samples) begin
            $fclose(fd);
            $finish;
        end
    end

endmodule
