`timescale 1ns/1ps

// Testbench of the test sequencer driving the sampler model
module rhs_test_seq_tb;

    localparam real PERIOD = 100.0;
    localparam real VCM = 0.6;
    localparam real HELD_TOLERANCE = 1e-3;
    localparam real BUS_TOLERANCE = 1e-9;
    localparam int  MESSAGES = 40;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       pd = 1'b0;
    logic       test = 1'b0;
    logic [7:0] count = 8'd1;
    logic       park;
    logic       tcon;
    real        vin = 0.0;
    real        inp = VCM;
    real        inn = VCM;
    real        outp, outn, atbp, atbn;

    rhs_test_seq sequencer (
        .clk(clk), .rst_n(rst_n), .pd(pd), .test(test), .count(count), .park(park), .tcon(tcon)
    );

    rhs_sampler_model model (
        .clk(clk), .pd(pd), .park(park), .tcon(tcon), .inp(inp), .inn(inn),
        .outp(outp), .outn(outn), .atbp(atbp), .atbn(atbn)
    );

    // clock, 10 MHz, rising edges at 50 ns + k * PERIOD
    always #(PERIOD / 2) clk = ~clk;

    // bookkeeping
    integer seed = 1;
    int     failures = 0;
    int     checks = 0;
    int     edges = 0;
    real    edge_time = -1.0;
    real    vos = 0.0;
    bit     started = 1'b0;

    always @(posedge clk) begin
        edges = edges + 1;
        edge_time = $realtime;
    end

    function automatic int uniform(input int low, input int high);
        return low + ({$random(seed)} % (high - low + 1));
    endfunction

    function automatic real magnitude(input real x);
        return (x < 0.0) ? -x : x;
    endfunction

    task automatic check(input bit good, input string what);
        checks = checks + 1;
        if (!good) begin
            failures = failures + 1;
            if (failures <= MESSAGES) $display("FAIL at %0.1f ns: %s", $realtime, what);
        end
    endtask

    // input levels
    // A new differential level arrives in the middle of each sample phase, so the level at every
    // rising edge is flat and known.
    always @(posedge clk) begin
        #(0.75 * PERIOD);
        vin = uniform(-4000, 4000) * 1e-4;
        inp = VCM + 0.5 * vin;
        inn = VCM - 0.5 * vin;
    end

    // PARK and TCON move only at rising CLK edges, except when PD or reset clears them
    // The pins are judged 1 ps after a move, once both have settled in that time step.
    always @(park or tcon) begin
        if (started && $realtime != edge_time) begin
            #0.001;
            check((pd === 1'b1 || rst_n === 1'b0) && park === 1'b0 && tcon === 1'b0,
                  "PARK or TCON moved away from a rising CLK edge");
        end
    end

    // TCON only inside PARK
    always @(negedge clk) begin
        if (started) check(!(tcon === 1'b1 && park !== 1'b1), "TCON high without PARK");
    end

    // test bus while TCON is high
    always @(negedge clk) begin
        if (tcon === 1'b1)
            check(magnitude(atbp - atbn - vos) < BUS_TOLERANCE,
                  $sformatf("test bus reads %g V, not vos = %g V", atbp - atbn, vos));
    end

    // one rising edge, then the pins against what they should be
    task automatic step(input logic park_expected, input logic tcon_expected, input string what);
        @(posedge clk);
        #1;
        check(park === park_expected && tcon === tcon_expected,
              $sformatf("%s: PARK %b TCON %b, expected %b %b", what, park, tcon,
                        park_expected, tcon_expected));
    endtask

    // the held output at the next falling edge
    task automatic held_output(input real expected, input string what);
        @(negedge clk);
        #1;
        check(magnitude(outp - outn - expected) < HELD_TOLERANCE,
              $sformatf("%s: output %.4f V, expected %.4f V", what, outp - outn, expected));
    endtask

    task automatic idle(input int cycles, input string what);
        repeat (cycles) step(1'b0, 1'b0, what);
    endtask

    // edges counted from the rising TEST: two synchroniser edges, PARK at the third, TCON from
    // the fourth for the count, PARK falls one edge after TCON
    function automatic logic [1:0] expected_pins(input int edge_number, input int cycles);
        if (edge_number < 3) return 2'b00;
        if (edge_number == 3) return 2'b10;
        if (edge_number <= 3 + cycles) return 2'b11;
        if (edge_number == 4 + cycles) return 2'b10;
        return 2'b00;
    endfunction

    function automatic string edge_name(input int edge_number, input int cycles);
        if (edge_number < 3) return $sformatf("synchroniser edge %0d after TEST", edge_number);
        if (edge_number == 3) return "PARK at the third edge after TEST";
        if (edge_number == 4) return "TCON one cycle after PARK";
        if (edge_number <= 3 + cycles)
            return $sformatf("TCON cycle %0d of %0d", edge_number - 3, cycles);
        if (edge_number == 4 + cycles) return "TCON falls after the count";
        if (edge_number == 5 + cycles) return "PARK falls one cycle after TCON";
        return "idle after the readout";
    endfunction

    // PD or reset after a delay, held for three cycles
    task automatic clear(input bit by_reset, input int delay, input string where);
        string source;

        source = by_reset ? "reset" : "PD";
        #(delay);
        if (by_reset) rst_n = 1'b0;
        else          pd = 1'b1;
        #0.5;
        check(park === 1'b0 && tcon === 1'b0,
              $sformatf("%s in %s leaves PARK %b TCON %b", source, where, park, tcon));
        idle(3, $sformatf("%s held in %s", source, where));

        #(uniform(5, 40));
        if (by_reset) rst_n = 1'b1;
        else          pd = 1'b0;
        idle(8, $sformatf("after %s in %s", source, where));
    endtask

    // One readout of count pins, with TEST lowered after test_edges edges. A cut_edge of zero
    // or more clears the sequence after that edge instead; the readout after it is checked too.
    task automatic readout(input int pins, input int test_edges, input int cut_edge = -1,
                           input bit by_reset = 1'b0);
        int  cycles;
        int  last;
        int  offset;
        real held;
        logic [1:0] pins_expected;

        cycles = (pins == 0) ? 256 : pins;
        last = cycles + 6;
        count = pins[7:0];

        @(posedge clk);
        offset = uniform(5, 90);
        #(offset);
        test = 1'b1;
        if (cut_edge == 0) begin
            clear(by_reset, uniform(1, 95 - offset), "the first synchroniser cycle");
        end else begin
            for (int e = 1; e <= last; e++) begin
                pins_expected = expected_pins(e, cycles);
                step(pins_expected[1], pins_expected[0],
                     $sformatf("count %0d, %s", pins, edge_name(e, cycles)));
                if (e == 3) held = vin;
                if (e == test_edges) fork
                    #(uniform(5, 45)) test = 1'b0;
                join_none
                if (e == cut_edge) begin
                    clear(by_reset, uniform(5, 90),
                          $sformatf("count %0d, %s", pins, edge_name(e, cycles)));
                    break;
                end
                if (e >= 3 && e <= cycles + 5)
                    held_output(held, $sformatf("count %0d, parked sample after edge %0d", pins, e));
                if (e == last)
                    held_output(vin, $sformatf("count %0d, sampling resumes after PARK", pins));
            end
        end

        // TEST still high starts nothing
        if (test === 1'b1) begin
            idle(10, $sformatf("count %0d, TEST still high", pins));
            test = 1'b0;
        end
        idle(4, "TEST low before the next readout");

        if (cut_edge >= 0) readout(2, 3);
    endtask

    initial begin
        string path;
        string line;
        string name;
        real   value;
        int    fd;

        // vos from the model's parameter file
        if (!$value$plusargs("params=%s", path)) $fatal(1, "no +params=FILE");
        fd = $fopen(path, "r");
        if (fd == 0) $fatal(1, "cannot open %s", path);
        while ($fgets(line, fd) != 0)
            if ($sscanf(line, "%s %f", name, value) == 2 && name == "vos") vos = value;
        $fclose(fd);
        if (vos == 0.0) $fatal(1, "%s sets no nonzero vos", path);
        void'($value$plusargs("seed=%d", seed));

        // power-up reset with TEST high throughout
        test = 1'b1;
        repeat (3) @(posedge clk);
        #(uniform(5, 90));
        rst_n = 1'b1;
        started = 1'b1;
        idle(8, "TEST held high across the power-up reset");
        test = 1'b0;
        idle(4, "TEST low after reset");

        // counts on the pins
        readout(1, 2);
        readout(2, 4);
        readout(8, 20);
        readout(8, 6);
        readout(255, 100);
        readout(0, 300);
        readout(uniform(3, 254), 3);
        readout(uniform(3, 254), 2);
        readout(uniform(3, 254), 400);
        readout(1, 15);

        // PD in every state
        readout(8, 100, 0);
        readout(8, 100, 1);
        readout(8, 100, 2);
        readout(8, 100, 3);
        readout(8, 100, 4);
        readout(8, 100, 7);
        readout(8, 100, 11);
        readout(8, 100, 12);
        readout(8, 100, 13);
        readout(1, 100, 5);
        readout(1, 100, 6);

        // PD with TEST low and TEST rising under PD
        clear(1'b0, uniform(5, 90), "idle with TEST low");
        idle(2, "idle after PD");
        readout(3, 5);
        pd = 1'b1;
        idle(2, "PD before TEST");
        test = 1'b1;
        idle(3, "TEST rising under PD");
        pd = 1'b0;
        idle(8, "TEST risen under PD");
        test = 1'b0;
        idle(4, "TEST low after PD");
        readout(4, 5);

        // reset during the readout
        readout(8, 100, 2, 1'b1);
        readout(8, 100, 3, 1'b1);
        readout(8, 100, 6, 1'b1);
        readout(8, 100, 12, 1'b1);

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

    // A bench that stops short prints no figures, so the run fails.
    initial begin
        #(6000 * PERIOD);
        $fatal(1, "bench did not finish within 6000 periods");
    end

endmodule
