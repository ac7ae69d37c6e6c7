// Search logic reset test

`timescale 1ns / 1ps

module cap_search_reset_tb;

    localparam real HALF_CLOCK = 125.0;
    localparam real MASTER_HALF = 500.0;

    logic       clk = 1'b0;
    logic       rst_n;
    logic       en = 1'b0;
    logic       osc = 1'b0;
    logic       outside = 1'b0;
    logic [3:0] code;
    logic       done;
    logic       fault;
    logic       reference;

    int unknown = 0;
    int samples = 0;
    bit checking = 1'b0;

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
    always #(MASTER_HALF) osc = ~osc;

    // Count each output bit that is X or Z, on both clock edges once reset is applied
    always @(clk) begin
        if (checking) begin
            samples = samples + 1;
            for (int i = 0; i < 4; i++)
                if ($isunknown(code[i])) begin
                    unknown = unknown + 1;
                    $display("unknown: code[%0d] is %b at %0t", i, code[i], $time);
                end
            if ($isunknown(done)) begin
                unknown = unknown + 1;
                $display("unknown: done is %b at %0t", done, $time);
            end
            if ($isunknown(fault)) begin
                unknown = unknown + 1;
                $display("unknown: fault is %b at %0t", fault, $time);
            end
            if ($isunknown(reference)) begin
                unknown = unknown + 1;
                $display("unknown: reference is %b at %0t", reference, $time);
            end
        end
    end

    initial begin
        // Apply reset from power-up, with every register unknown
        rst_n = 1'bx;
        #10 rst_n = 1'b0;
        #1 checking = 1'b1;
        $display("step: reset applied at %0t", $time);
        repeat (4) @(posedge clk);
        rst_n = 1'b1;

        // Search, lock and hold VTUNE outside its window
        $display("step: search from EN");
        en = 1'b1;
        repeat (400) @(posedge clk);
        outside = 1'b1;
        repeat (200) @(posedge clk);
        outside = 1'b0;

        // Apply reset in the middle of a search, between clock edges
        $display("step: reset in the search");
        repeat (60) @(posedge clk);
        #30 rst_n = 1'b0;
        repeat (4) @(posedge clk);
        rst_n = 1'b1;
        repeat (400) @(posedge clk);

        $display("samples: %0d", samples);
        $display("unknown_outputs = %0d", unknown);
        $finish;
    end

endmodule
