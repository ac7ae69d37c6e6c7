// Capacitor bank search

`timescale 1ns / 1ps

module cap_search (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       en,
    input  logic       osc,
    input  logic       outside,
    output logic [3:0] code,
    output logic       done,
    output logic       fault,
    output logic       reference
);

    localparam logic [3:0] IDLE_CODE = 4'd6;
    localparam logic [9:0] KEEP_LIMIT = 10'd65;
    localparam logic [1:0] START_EDGES = 2'd3;
    localparam logic [1:0] SETTLE_CYCLES = 2'd2;
    localparam logic [3:0] WINDOW_EDGES = 4'd8;
    localparam logic [6:0] WATCHDOG_LIMIT = 7'd63;
    localparam logic [7:0] OUTSIDE_LIMIT = 8'd128;

    typedef enum logic [2:0] {
        IDLE,
        START,
        SKIP,
        MEASURE,
        LOCKED
    } state_t;

    // Synchronise en, osc and outside on the rising clock edge
    logic [1:0] en_sync;
    logic [2:0] osc_rise_sync;
    logic [1:0] outside_sync;
    logic       en_on;
    logic       osc_edge;
    logic       vtune_outside;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            en_sync <= '0;
            osc_rise_sync <= '0;
            outside_sync <= '0;
        end else begin
            en_sync <= {en_sync[0], en};
            osc_rise_sync <= {osc_rise_sync[1:0], osc};
            outside_sync <= {outside_sync[0], outside};
        end
    end

    assign en_on = en_sync[1];
    assign vtune_outside = outside_sync[1];
    assign osc_edge = osc_rise_sync[1] & ~osc_rise_sync[2];

    // Synchronise osc on the falling clock edge
    logic [2:0] osc_fall_sync;
    logic       osc_late;

    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n)
            osc_fall_sync <= '0;
        else
            osc_fall_sync <= {osc_fall_sync[1:0], osc};
    end

    // Both clock edges are counted as twice the rising-edge cycles of the
    // window, less one when the window starts after a falling clock edge and
    // plus one when it ends after one. An osc edge that came after the falling
    // clock edge reaches the falling-edge synchroniser half a cycle after the
    // rising one, so it still shows there when the rising side sees it
    // (osc_late). This equals a rising-edge counter plus a falling-edge counter
    // over the same window, and keeps every decision in the rising-edge domain.
    assign osc_late = osc_fall_sync[1] & ~osc_fall_sync[2];

    // Search state
    state_t     state;
    logic [1:0] bit_index;
    logic [1:0] start_edges;
    logic [1:0] settle_cycles;
    logic [3:0] window_edges;
    logic [8:0] cycles;
    logic       start_late;
    logic [6:0] watchdog;
    logic       osc_missing;
    logic [9:0] edge_count;
    logic [7:0] outside_cycles;
    logic       outside_held;

    assign osc_missing = (watchdog == WATCHDOG_LIMIT);
    assign edge_count = {cycles + 9'd1, 1'b0} - {9'd0, start_late} + {9'd0, osc_late};

    // VTUNE must stay outside its window for OUTSIDE_LIMIT clock cycles (32 us) after DONE
    // before the search starts again, so that an overshoot of the loop or a glitch of the
    // comparator never restarts it. During the search the pump holds VTUNE at VMID.
    assign outside_held = (outside_cycles == OUTSIDE_LIMIT);

    // Step the search
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state <= IDLE;
            code <= IDLE_CODE;
            done <= 1'b0;
            fault <= 1'b0;
            bit_index <= 2'd3;
            start_edges <= '0;
            settle_cycles <= '0;
            window_edges <= '0;
            cycles <= '0;
            start_late <= 1'b0;
            watchdog <= '0;
            outside_cycles <= '0;
        end else if (!en_on) begin
            state <= IDLE;
            code <= IDLE_CODE;
            done <= 1'b0;
            fault <= 1'b0;
            bit_index <= 2'd3;
            start_edges <= '0;
            settle_cycles <= '0;
            window_edges <= '0;
            cycles <= '0;
            start_late <= 1'b0;
            watchdog <= '0;
            outside_cycles <= '0;
        end else begin

            // Watch for a missing osc
            if (osc_edge || state == IDLE || state == LOCKED)
                watchdog <= '0;
            else if (!osc_missing)
                watchdog <= watchdog + 7'd1;

            // Time VTUNE outside its window after DONE
            if (state != LOCKED || !vtune_outside)
                outside_cycles <= '0;
            else if (!outside_held)
                outside_cycles <= outside_cycles + 8'd1;

            // Count cycles in the window
            if (cycles != 9'h1ff)
                cycles <= cycles + 9'd1;

            // Restart on a missing osc, never decide on it
            if (osc_missing && state != IDLE && state != LOCKED) begin
                state <= START;
                code <= 4'd0;
                fault <= 1'b1;
                bit_index <= 2'd3;
                start_edges <= '0;
                watchdog <= '0;
            end else begin
                case (state)
                    IDLE: begin
                        state <= START;
                        code <= 4'd0;
                        bit_index <= 2'd3;
                        start_edges <= '0;
                    end

                    // Wait for two good periods at code 0
                    START: begin
                        if (osc_edge) begin
                            if (start_edges == START_EDGES - 2'd1) begin
                                code[3] <= 1'b1;
                                settle_cycles <= '0;
                                state <= SKIP;
                            end else begin
                                start_edges <= start_edges + 2'd1;
                            end
                        end
                    end

                    // Skip the period in which the code changed. An osc edge that rose before the
                    // change still reaches osc_edge up to two cycles after it, so those are ignored.
                    SKIP: begin
                        if (settle_cycles != SETTLE_CYCLES)
                            settle_cycles <= settle_cycles + 2'd1;
                        else if (osc_edge) begin
                            cycles <= '0;
                            start_late <= osc_late;
                            window_edges <= '0;
                            state <= MEASURE;
                        end
                    end

                    // Keep the bit when the master is fast
                    MEASURE: begin
                        if (osc_edge) begin
                            window_edges <= window_edges + 4'd1;
                            if (window_edges == WINDOW_EDGES - 4'd1) begin
                                if (edge_count > KEEP_LIMIT)
                                    code[bit_index] <= 1'b0;
                                if (bit_index == 2'd0) begin
                                    done <= 1'b1;
                                    state <= LOCKED;
                                end else begin
                                    code[bit_index - 2'd1] <= 1'b1;
                                    bit_index <= bit_index - 2'd1;
                                    settle_cycles <= '0;
                                    state <= SKIP;
                                end
                            end
                        end
                    end

                    // Search again when VTUNE stays outside its window
                    LOCKED: begin
                        if (outside_held) begin
                            state <= START;
                            code <= 4'd0;
                            done <= 1'b0;
                            bit_index <= 2'd3;
                            start_edges <= '0;
                        end
                    end

                    default: begin
                        state <= IDLE;
                    end
                endcase
            end
        end
    end

    // Divide the clock by four for the phase detector while DONE is high.
    // The divider starts from zero, so the reference rises one clock cycle after DONE.
    logic [1:0] divider;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            divider <= '0;
        else if (!done)
            divider <= '0;
        else
            divider <= {divider[0], ~divider[1]};
    end

    assign reference = divider[0];

endmodule
