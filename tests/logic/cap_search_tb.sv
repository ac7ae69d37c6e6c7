// Search logic bench around the master's model

`timescale 1ns / 1ps

module cap_search_tb;

    localparam real CLOCK_PERIOD = 250.0;
    localparam real HALF_CLOCK = CLOCK_PERIOD / 2.0;
    localparam int OUTSIDE_CYCLES = 128;

    logic       clk = 1'b0;
    logic       rst_n;
    logic       en = 1'b0;
    logic       osc = 1'b0;
    logic       outside = 1'b0;
    logic [3:0] code;
    logic       done;
    logic       fault;
    logic       reference;

    int failures = 0;
    int checks = 0;

    cap_search dut (
        .clk(clk),
        .rst_n(rst_n),
        .en(en),
        .osc(osc),
        .outside(outside),
        .code(code),
        .done(done),
        .fault(fault),
        .reference(reference)
    );

    always #(HALF_CLOCK) clk = ~clk;

    // Master model: f = ratio x 0.978 / (0.600 + 0.063 code) MHz, the bank's law at the master.
    // A fixed period, when set, makes the master ignore the code.
    real ratio = 1.0;
    real fixed_period = 0.0;
    bit  running = 1'b1;
    int  generation = 0;

    function automatic real master_period(input logic [3:0] value);
        int step;
        step = $isunknown(value) ? 6 : int'(value);
        return 1000.0 * (0.600 + 0.063 * step) / (ratio * 0.978);
    endfunction

    function automatic real model_frequency(input real of_ratio, input int at_code);
        return of_ratio * 0.978 / (0.600 + 0.063 * at_code);
    endfunction

    // Run the master until a newer start replaces it
    task automatic master_loop(input int mine);
        real half;
        forever begin
            half = (fixed_period > 0.0 ? fixed_period : master_period(code)) / 2.0;
            #(half);
            if (generation != mine)
                return;
            if (running)
                osc = ~osc;
        end
    endtask

    // Start the master low at a given time from now
    task automatic start_master(input real delay);
        int mine;
        generation = generation + 1;
        mine = generation;
        osc = 1'b0;
        #(delay);
        fork
            master_loop(mine);
        join_none
    endtask

    // Record one check
    task automatic check(input string name, input bit passed, input string detail);
        checks = checks + 1;
        if (passed)
            $display("pass  %s: %s", name, detail);
        else begin
            failures = failures + 1;
            $display("MISS  %s: %s", name, detail);
        end
    endtask

    // Wait for DONE high, at most a number of clock cycles
    task automatic wait_done(input int cycles, output bit seen);
        seen = 1'b0;
        for (int i = 0; i < cycles && !seen; i++) begin
            @(posedge clk);
            seen = (done === 1'b1);
        end
    endtask

    // Wait for DONE low, at most a number of clock cycles
    task automatic wait_done_low(input int cycles, output int waited);
        waited = -1;
        for (int i = 0; i < cycles && waited < 0; i++) begin
            @(posedge clk);
            if (done === 1'b0)
                waited = i;
        end
    endtask

    // Wait a number of clock cycles
    task automatic cycles_wait(input int cycles);
        repeat (cycles) @(posedge clk);
    endtask

    // Measure the master's frequency over eight periods
    task automatic measure_master(output real frequency_mhz);
        realtime first;
        @(posedge osc);
        first = $realtime;
        repeat (8) @(posedge osc);
        frequency_mhz = 8.0 * 1000.0 / ($realtime - first);
    endtask

    // Measure the reference's period and high time over three periods
    task automatic measure_reference(output real period, output real high);
        realtime rise;
        realtime fall;
        @(posedge reference);
        rise = $realtime;
        @(negedge reference);
        fall = $realtime;
        repeat (3) @(posedge reference);
        period = ($realtime - rise) / 3.0;
        high = fall - rise;
    endtask

    // Count the clock edges at which the reference is high two cycles after DONE fell
    int done_low_cycles = 0;
    int reference_without_done = 0;

    always @(posedge clk) begin
        done_low_cycles = (done === 1'b1) ? 0 : done_low_cycles + 1;
        if (done_low_cycles > 2 && reference !== 1'b0)
            reference_without_done = reference_without_done + 1;
    end

    // Take EN low, then high again
    task automatic restart_enable();
        en = 1'b0;
        cycles_wait(8);
        en = 1'b1;
    endtask

    // Search at one ratio and check the code and the residual
    task automatic search_ratio(input real of_ratio, input int expected, input bit in_range);
        bit seen;
        real frequency;
        real residual;
        real allowed;
        string name;
        name = $sformatf("ratio %0.2f", of_ratio);
        en = 1'b0;
        ratio = of_ratio;
        fixed_period = 0.0;
        running = 1'b1;
        cycles_wait(8);
        en = 1'b1;
        wait_done(800, seen);
        check({name, " done"}, seen, seen ? "DONE rose" : "no DONE within 200 us");
        if (!seen)
            return;
        check({name, " code"}, code === expected,
              $sformatf("code %0d, expected %0d", code, expected));
        check({name, " fault"}, fault === 1'b0, $sformatf("fault %b", fault));
        if (in_range) begin
            measure_master(frequency);
            residual = frequency - 1.0;
            allowed = 0.5 * 0.063 / (0.600 + 0.063 * code) + 1.0 / 64.0;
            check({name, " residual"}, residual <= allowed && residual >= -allowed,
                  $sformatf("master %0.4f MHz, residual %0.2f %%, allowed %0.2f %%",
                            frequency, 100.0 * residual, 100.0 * allowed));
        end
    endtask

    // Search with a master whose period is fixed to a number of counts of both clock edges
    task automatic search_fixed(input int counts, input real phase, input int expected);
        bit seen;
        string name;
        name = $sformatf("fixed %0d counts, phase %0.2f ns", counts, phase);
        en = 1'b0;
        running = 1'b1;
        fixed_period = counts * HALF_CLOCK / 8.0;
        cycles_wait(8);

        // Put the master's edges between clock edges
        @(posedge clk);
        start_master(phase);
        en = 1'b1;
        wait_done(800, seen);
        check({name, " done"}, seen, seen ? "DONE rose" : "no DONE within 200 us");
        check({name, " code"}, code === expected, $sformatf("code %0d, expected %0d", code, expected));
        fixed_period = 0.0;
    endtask

    int expected_codes[$];
    real ratios[$];
    bit in_range[$];

    initial begin
        bit seen;
        int waited;
        real frequency;
        real reference_period;
        real reference_high;

        // Reset
        rst_n = 1'b1;
        #1 rst_n = 1'b0;
        start_master(0.0);
        cycles_wait(4);
        rst_n = 1'b1;
        cycles_wait(4);
        check("idle code", code === 4'd6 && done === 1'b0 && fault === 1'b0,
              $sformatf("code %0d, done %b, fault %b with EN low", code, done, fault));

        // Searched code at known ratios, away from a count of 65 or 66 at any decision
        ratios = '{0.50, 0.60, 0.65, 0.70, 0.75, 0.80, 0.90, 0.95, 1.00, 1.08, 1.15, 1.20, 1.25, 1.40, 1.46, 1.50, 1.60, 1.70};
        expected_codes = '{0, 0, 0, 1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 12, 13, 14, 15, 15};
        in_range = '{0, 1, 1, 1, 1, 1, 1, 1, 1, 1, 1, 1, 1, 1, 1, 1, 1, 0};
        $display("case: searched code and residual at %0d ratios", ratios.size());
        foreach (ratios[i])
            search_ratio(ratios[i], expected_codes[i], in_range[i]);

        // Count both clock edges: 8 master periods of exactly 65 counts keep every bit, 66 drop every
        // bit. A rising-edge count doubled gives 64 and 66 in turn, since each window starts a
        // half clock period later than the one before.
        $display("case: count of both clock edges");
        search_fixed(65, HALF_CLOCK / 16.0, 15);
        search_fixed(65, HALF_CLOCK + HALF_CLOCK / 16.0, 15);
        search_fixed(66, HALF_CLOCK / 16.0, 0);
        search_fixed(66, HALF_CLOCK + HALF_CLOCK / 16.0, 0);
        start_master(0.0);

        // EN falling in the middle of the search
        $display("case: EN falling in the middle of the search");
        en = 1'b0;
        ratio = 1.46;
        cycles_wait(8);
        en = 1'b1;
        cycles_wait(80);
        check("en low mid search, searching", done === 1'b0 && code !== 4'd6,
              $sformatf("code %0d, done %b after 20 us", code, done));
        en = 1'b0;
        cycles_wait(4);
        check("en low mid search, idle", code === 4'd6 && done === 1'b0 && fault === 1'b0,
              $sformatf("code %0d, done %b, fault %b 1 us after EN fell", code, done, fault));
        cycles_wait(40);
        check("en low mid search, held", code === 4'd6 && done === 1'b0,
              $sformatf("code %0d, done %b 11 us after EN fell", code, done));
        en = 1'b1;
        wait_done(800, seen);
        check("en low mid search, search again", seen && code === 4'd13 && fault === 1'b0,
              $sformatf("DONE %b, code %0d, expected 13, fault %b", seen, code, fault));

        // A master that stops in the search, and starts again
        $display("case: master stopping in the search");
        en = 1'b0;
        ratio = 0.90;
        cycles_wait(8);
        en = 1'b1;
        cycles_wait(60);
        running = 1'b0;
        cycles_wait(100);
        check("master stop, fault", fault === 1'b1 && done === 1'b0 && code === 4'd0,
              $sformatf("fault %b, done %b, code %0d 25 us after the master stopped", fault, done, code));
        running = 1'b1;
        wait_done(800, seen);
        check("master stop, search again", seen && code === 4'd4 && fault === 1'b1,
              $sformatf("DONE %b, code %0d, expected 4, fault %b", seen, code, fault));
        restart_enable();
        cycles_wait(2);
        check("master stop, fault cleared by EN", fault === 1'b0,
              $sformatf("fault %b after EN low", fault));
        wait_done(800, seen);

        // A master that never starts
        $display("case: master never starting");
        en = 1'b0;
        running = 1'b0;
        cycles_wait(8);
        en = 1'b1;
        cycles_wait(400);
        check("master dead, no decision", done === 1'b0 && fault === 1'b1 && code === 4'd0,
              $sformatf("done %b, fault %b, code %0d after 100 us", done, fault, code));
        running = 1'b1;

        // Reference: the clock divided by four from DONE, and low again once EN falls
        $display("case: reference divided from the clock");
        ratio = 1.00;
        restart_enable();
        wait_done(800, seen);
        waited = 0;
        while (reference !== 1'b1 && waited < 8) begin
            @(posedge clk);
            #1 waited = waited + 1;
        end
        check("reference, first rise", seen && waited >= 1 && waited <= 2,
              $sformatf("DONE %b, reference rose %0d clock cycles after DONE was seen", seen, waited));
        measure_reference(reference_period, reference_high);
        check("reference, period", reference_period == 4.0 * CLOCK_PERIOD && reference_high == 2.0 * CLOCK_PERIOD,
              $sformatf("period %0.1f ns, high %0.1f ns, expected %0.1f and %0.1f",
                        reference_period, reference_high, 4.0 * CLOCK_PERIOD, 2.0 * CLOCK_PERIOD));
        en = 1'b0;
        cycles_wait(6);
        check("reference, low after EN", reference === 1'b0 && done === 1'b0,
              $sformatf("reference %b, done %b 1.5 us after EN fell", reference, done));

        // VTUNE window: a short excursion after DONE is ignored, a held one searches again
        $display("case: VTUNE window");
        ratio = 1.00;
        restart_enable();
        wait_done(800, seen);
        check("window, first search", seen && code === 4'd6,
              $sformatf("DONE %b, code %0d, expected 6", seen, code));
        outside = 1'b1;
        cycles_wait(OUTSIDE_CYCLES - 8);
        outside = 1'b0;
        cycles_wait(4);
        check("window, short excursion", done === 1'b1 && code === 4'd6,
              $sformatf("done %b, code %0d after %0d cycles outside", done, code, OUTSIDE_CYCLES - 8));

        ratio = 1.46;
        outside = 1'b1;
        wait_done_low(OUTSIDE_CYCLES + 16, waited);
        check("window, held excursion", waited >= OUTSIDE_CYCLES && waited <= OUTSIDE_CYCLES + 4,
              $sformatf("DONE fell %0d cycles after VTUNE left, expected %0d to %0d",
                        waited, OUTSIDE_CYCLES, OUTSIDE_CYCLES + 4));
        cycles_wait(4);
        check("window, search again from code 0", done === 1'b0 && fault === 1'b0 && code !== 4'd13,
              $sformatf("done %b, fault %b, code %0d", done, fault, code));
        outside = 1'b0;
        wait_done(800, seen);
        check("window, new code", seen && code === 4'd13 && fault === 1'b0,
              $sformatf("DONE %b, code %0d, expected 13, fault %b", seen, code, fault));

        // VTUNE window ignored in the search
        en = 1'b0;
        ratio = 0.75;
        outside = 1'b1;
        cycles_wait(8);
        en = 1'b1;
        wait_done(800, seen);
        check("window ignored in the search", seen && code === 4'd2,
              $sformatf("DONE %b, code %0d, expected 2 with VTUNE outside from EN", seen, code));
        outside = 1'b0;

        check("reference low while DONE is low", reference_without_done == 0,
              $sformatf("%0d clock edges with the reference high two cycles after DONE fell", reference_without_done));

        $display("checks: %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

    // Stop a bench that hangs, and print no result
    initial begin
        #50ms;
        $display("bench: time limit reached, no result");
        $finish;
    end

endmodule
