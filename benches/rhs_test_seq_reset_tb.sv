`timescale 1ns/1ps

// Reset test of the test sequencer: no unknown output after reset or PD
module rhs_test_seq_reset_tb;

    localparam real PERIOD = 100.0;

    logic       clk = 1'b0;
    logic       rst_n;
    logic       pd = 1'bx;
    logic       test = 1'bx;
    logic [7:0] count = 8'bx;
    logic       park;
    logic       tcon;

    int unknowns = 0;
    int checks = 0;

    rhs_test_seq sequencer (
        .clk(clk), .rst_n(rst_n), .pd(pd), .test(test), .count(count), .park(park), .tcon(tcon)
    );

    always #(PERIOD / 2) clk = ~clk;

    // every output, once
    task automatic known(input string when);
        checks = checks + 2;
        if ($isunknown(park)) begin
            unknowns = unknowns + 1;
            $display("UNKNOWN at %0.1f ns: PARK is %b %s", $realtime, park, when);
        end
        if ($isunknown(tcon)) begin
            unknowns = unknowns + 1;
            $display("UNKNOWN at %0.1f ns: TCON is %b %s", $realtime, tcon, when);
        end
    endtask

    // both clock phases for a number of cycles
    task automatic watch(input int cycles, input string when);
        repeat (cycles) begin
            @(posedge clk) #1 known(when);
            @(negedge clk) #1 known(when);
        end
    endtask

    initial begin
        // reset from power-up, with PD, TEST and the count unknown
        // Reset falls from X at 1 ns, once every process waits on its edge.
        #1 rst_n = 1'b0;
        #1 known("as reset is asserted");
        watch(4, "in reset with unknown inputs");

        // release
        pd = 1'b0;
        test = 1'b0;
        count = 8'd3;
        #20 rst_n = 1'b1;
        #1 known("as reset is released");
        watch(6, "after reset");

        // a readout, cut by PD in its count
        test = 1'b1;
        watch(6, "in a readout");
        #17 pd = 1'b1;
        #1 known("as PD is asserted in a readout");
        test = 1'bx;
        count = 8'bx;
        watch(4, "in PD with unknown inputs");

        test = 1'b0;
        count = 8'd2;
        #13 pd = 1'b0;
        #1 known("as PD is released");
        watch(6, "after PD");

        // reset under PD
        #23 pd = 1'b1;
        #5 rst_n = 1'b0;
        test = 1'bx;
        watch(3, "in reset under PD");
        test = 1'b0;
        #7 pd = 1'b0;
        #9 rst_n = 1'b1;
        watch(6, "after reset under PD");

        $display("reset_checks = %0d", checks);
        $display("reset_unknowns = %0d", unknowns);
        $finish;
    end

endmodule
