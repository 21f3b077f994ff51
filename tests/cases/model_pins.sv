`timescale 1ns/1ps

// Pins of the sampler model: PD, the wake preset, PARK and the test bus, on DC inputs
module model_pins;

    `include "model_dut.svh"

    int failures = 0;

    always #50 clk = ~clk;

    task automatic expect_near(input string what, input real value, input real wanted, input real band);
        if (value < wanted - band || value > wanted + band) begin
            failures = failures + 1;
            $display("FAIL %s: %.6f, expected %.6f", what, value, wanted);
        end
    endtask

    task automatic set_input(input real difference);
        inp = 0.6 + difference / 2;
        inn = 0.6 - difference / 2;
    endtask

    initial begin
        set_input(0.3);
        #10;
        expect_near("outp in power-down", outp, 0.6, 1e-9);
        expect_near("outn in power-down", outn, 0.6, 1e-9);
        pd = 1'b0;

        // edges at 50, 150, 250, 350 are parked by the preset, 450 transfers
        #430;
        expect_near("output under the preset", outp - outn, 0.0, 1e-9);
        #100;
        expect_near("first held sample", outp - outn, 0.3, 2e-3);

        // held through the sample phase, however the input moves
        set_input(-0.2);
        #8;
        expect_near("held in the sample phase", outp - outn, 0.3, 2e-3);
        #100;
        expect_near("new sample", outp - outn, -0.2, 2e-3);

        // PARK from just before an edge: no new sample while it is high
        park = 1'b1;
        set_input(0.1);
        #300;
        expect_near("held under PARK", outp - outn, -0.2, 2e-3);

        // test bus reads the offset while TCON is high and keeps it after
        expect_near("test bus before TCON", atbp - atbn, 0.0, 1e-9);
        tcon = 1'b1;
        #100;
        expect_near("test bus reading", atbp - atbn, 2e-3, 1e-9);
        expect_near("test bus common mode", (atbp + atbn) / 2, 0.6, 1e-9);
        tcon = 1'b0;
        #100;
        expect_near("test bus kept", atbp - atbn, 2e-3, 1e-9);
        park = 1'b0;
        #200;
        expect_near("sampling again after PARK", outp - outn, 0.1, 2e-3);

        // PD parks at once
        pd = 1'b1;
        #1;
        expect_near("outp parked", outp, 0.6, 1e-9);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
