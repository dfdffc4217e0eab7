`timescale 1ns/1ps

module seq_bench;

    localparam real HALF_PERIOD = 3.125;
    localparam int DOWN = 0, PRECHARGE = 1, SETTLE = 2, READY = 3;
    localparam int PRECHARGE_CYCLES = 40, SETTLE_CYCLES = 240;

    // Ready rises on the 283rd clock edge after en, which is two edges in the
    // synchroniser and one into precharge ahead of the precharge and settle cycles.
    localparam int READY_EDGES = 3 + PRECHARGE_CYCLES + SETTLE_CYCLES;

    logic clk = 1'b0, rst_n = 1'b0, en = 1'b0, bw = 1'b0, clock_on = 1'b1;
    logic run, short, pre, div_en, bias_en, ready, wide;
    int failures = 0;
    int edges = 0;
    int wakes = 0, wide_rises = 0;

    sequencer dut (.*);

    // Clock
    always #HALF_PERIOD if (clock_on) clk = ~clk;

    always @(posedge clk) edges++;

    // Reference model
    logic [1:0] model_sync;
    int model_edges;
    wire model_clear_n = rst_n & en;
    wire model_awake = model_sync[1];

    always @(posedge clk or negedge model_clear_n)
        if (!model_clear_n)
            model_sync <= 2'b00;
        else
            model_sync <= {model_sync[0], 1'b1};

    always @(posedge clk or negedge model_awake)
        if (!model_awake)
            model_edges <= 0;
        else if (model_edges < 1_000_000)
            model_edges <= model_edges + 1;

    // bw as it stood on the edge that starts precharge
    logic model_bw;

    always @(posedge clk or negedge model_awake)
        if (!model_awake)
            model_bw <= 1'b0;
        else if (model_edges == 0)
            model_bw <= bw;

    function automatic int model_state();
        if (model_edges == 0)
            return DOWN;
        if (model_edges <= PRECHARGE_CYCLES)
            return PRECHARGE;
        if (model_edges <= PRECHARGE_CYCLES + SETTLE_CYCLES)
            return SETTLE;
        return READY;
    endfunction

    // Cycle within the current state, from 0
    function automatic int model_cycle();
        case (model_state())
            PRECHARGE: return model_edges - 1;
            SETTLE:    return model_edges - 1 - PRECHARGE_CYCLES;
            READY:     return model_edges - 1 - PRECHARGE_CYCLES - SETTLE_CYCLES;
            default:   return 0;
        endcase
    endfunction

    // Expected {run, short, pre, div_en, bias_en, ready}
    function automatic logic [5:0] table_row(int state);
        case (state)
            DOWN:      return 6'b010000;
            PRECHARGE: return 6'b111110;
            SETTLE:    return 6'b100110;
            default:   return 6'b100111;
        endcase
    endfunction

    function automatic string state_name(int state);
        case (state)
            DOWN:      return "down";
            PRECHARGE: return "precharge";
            SETTLE:    return "settle";
            default:   return "ready";
        endcase
    endfunction

    task automatic fail(string what);
        failures++;
        if (failures <= 20)
            $display("FAIL at %0t ps: %s", $time, what);
    endtask

    function automatic logic model_wide();
        return model_bw && (model_state() == SETTLE || model_state() == READY);
    endfunction

    // Outputs as {run, short, pre, div_en, bias_en, ready, wide}
    task automatic check_outputs(string where);
        logic [6:0] seen, expected;
        seen = {run, short, pre, div_en, bias_en, ready, wide};
        expected = {table_row(model_state()), model_wide()};
        if (seen !== expected)
            fail($sformatf("%s: outputs %b in %s, expected %b", where, seen, state_name(model_state()), expected));
    endtask

    // Checks on every cycle
    always @(negedge clk) check_outputs("cycle check");

    always @(ready or model_awake) begin
        #0.01;
        if (ready !== 1'b0 && model_awake !== 1'b1)
            fail("ready high while the synchronised en is low");
    end

    // wide rises only with the edge that ends precharge, and falls only with en or rst_n
    always @(posedge wide) begin
        wide_rises++;
        #0.01;
        if (model_state() != SETTLE || model_cycle() != 0 || pre !== 1'b0)
            fail($sformatf("wide rose in %s cycle %0d", state_name(model_state()), model_cycle()));
    end

    always @(negedge wide)
        if (rst_n === 1'b1 && en === 1'b1)
            fail("wide fell with en and rst_n high");

    // Receive slots
    // The stimulus lowers en or rst_n ahead of the outputs it clears, so
    // while both are high nothing may move ready or wide once ready is up.
    always @(wide)
        if (ready === 1'b1 && rst_n === 1'b1 && en === 1'b1)
            fail("wide changed while ready was high");

    always @(negedge ready)
        if (rst_n === 1'b1 && en === 1'b1)
            fail("ready fell with en and rst_n high");

    always @(posedge ready) wakes++;

    int edges_at_fall = -1;

    // A new wake runs the clocks from its third edge, so en rising again ends the watch.
    always @(negedge en) edges_at_fall = edges;
    always @(posedge en) edges_at_fall = -1;

    always @(posedge clk)
        if (edges_at_fall >= 0 && edges - edges_at_fall >= 3) begin
            if (run !== 1'b0)
                fail("run still high 3 cycles after en fell");
            edges_at_fall = -1;
        end

    // Stimulus helpers
    task automatic cycles(int count);
        repeat (count) @(negedge clk);
        #1;
    endtask

    task automatic wait_for(int state, int cycle);
        int limit = 2 * READY_EDGES;
        @(negedge clk);
        while (limit > 0 && !(model_state() == state && model_cycle() == cycle)) begin
            @(negedge clk);
            limit--;
        end
        if (limit == 0)
            fail($sformatf("never reached %s cycle %0d", state_name(state), cycle));
        #1;
    endtask

    task automatic sleep();
        en = 1'b0;
        #0.1;
        check_outputs("en fall");
        cycles(10);
    endtask

    // Edges from the given edge count until ready rises, bounded
    task automatic edges_to_ready(int start, output int taken);
        int limit = 2 * READY_EDGES;
        while (limit > 0 && ready !== 1'b1) begin
            @(posedge clk);
            #0.1;
            limit--;
        end
        taken = edges - start;
    endtask

    task automatic expect_wide(logic level, string where);
        if (wide !== level)
            fail($sformatf("wide %b %s, expected %b", wide, where, level));
    endtask

    // A wake with bw at first, turned over in the given state and read again at the next wake
    task automatic turn_bw(int state, logic first);
        string where = $sformatf("with bw turned to %b in %s", !first, state_name(state));
        bw = first;
        cycles(2);
        case (state)
            DOWN: begin
                bw = !first;
                cycles(2);
                en = 1'b1;
            end
            PRECHARGE, SETTLE, READY: begin
                en = 1'b1;
                wait_for(state, 10);
                bw = !first;
            end
        endcase
        wait_for(READY, 20);
        expect_wide(state == DOWN ? !first : first, $sformatf("in ready %s", where));
        sleep();

        en = 1'b1;
        wait_for(READY, 5);
        expect_wide(!first, $sformatf("in the next wake %s", where));
        sleep();
    endtask

    // A full wake counted from now with bw held, then back to sleep
    task automatic expect_full_wake(string after);
        int start, taken;
        start = edges;
        edges_to_ready(start, taken);
        if (taken != READY_EDGES)
            fail($sformatf("ready %0d edges after %s, expected %0d", taken, after, READY_EDGES));
        expect_wide(bw, $sformatf("at ready after %s", after));
        cycles(5);
        sleep();
    endtask

    // Cases
    initial begin : cases
        int taken, start;
        realtime risen;

        // Reset with en low
        cycles(4);
        check_outputs("reset");
        rst_n = 1'b1;
        cycles(4);

        // Normal wake and sleep
        en = 1'b1;
        risen = $realtime;
        start = edges;
        edges_to_ready(start, taken);
        if (taken != READY_EDGES)
            fail($sformatf("ready after %0d edges, expected %0d", taken, READY_EDGES));
        if ($realtime - risen < (READY_EDGES - 1.4) * 2 * HALF_PERIOD
            || $realtime - risen > (READY_EDGES + 1) * 2 * HALF_PERIOD)
            fail($sformatf("ready %0.1f ns after en", $realtime - risen));
        cycles(20);
        sleep();

        // en drops during precharge and settle
        en = 1'b1;
        wait_for(PRECHARGE, 20);
        sleep();
        en = 1'b1;
        wait_for(SETTLE, 200);
        sleep();

        // Short en pulses
        for (int width = 1; width <= 3; width++) begin
            en = 1'b1;
            cycles(width);
            en = 1'b0;
            cycles(READY_EDGES + 20);
        end

        // bw turned over in each state, both ways
        for (int state = DOWN; state <= READY; state++)
            for (int first = 0; first <= 1; first++)
                turn_bw(state, first[0]);

        // bw turned over while the synchroniser is still filling
        bw = 1'b0;
        en = 1'b1;
        cycles(1);
        bw = 1'b1;
        wait_for(SETTLE, 0);
        expect_wide(1'b1, "after bw rose between the synchroniser's edges");
        sleep();

        // rst_n low in each state, en and bw held high, and the next wake with bw low and high
        for (int state = DOWN; state <= READY; state++)
            for (int again = 0; again <= 1; again++) begin
                bw = 1'b1;
                en = 1'b1;
                if (state == DOWN)
                    #0.1;
                else
                    wait_for(state, 10);
                rst_n = 1'b0;
                #0.1;
                check_outputs($sformatf("rst_n low in %s", state_name(state)));
                bw = again[0];
                cycles(3);
                rst_n = 1'b1;
                expect_full_wake("rst_n rose");
            end

        // Clock stopped as en falls, en back before the clock
        bw = 1'b1;
        en = 1'b1;
        wait_for(READY, 5);
        clock_on = 1'b0;
        en = 1'b0;
        #0.1;
        check_outputs("clock stopped with en");
        #100;
        en = 1'b1;
        #100;
        check_outputs("en back, clock stopped");
        if (ready !== 1'b0 || run !== 1'b0)
            fail("sequencer awake with the clock stopped");
        clock_on = 1'b1;
        expect_full_wake("the clock restarted");

        $display("%0d wakes to ready, wide rose %0d times", wakes, wide_rises);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
