// Self-checking testbench of clock_divider against a period model

`timescale 1ns / 1fs

module clock_divider_tb;

    localparam realtime MASTER_PERIOD = 1000.0 / 1.024;
    localparam realtime SHORTEST_HALF = 2 * MASTER_PERIOD;
    localparam realtime TIME_TOLERANCE = 0.001;
    localparam int CYCLE_LIMIT = 20000;
    localparam int RANDOM_CYCLES = 4000;

    logic clk = 1'b0;
    logic reset = 1'b1;
    logic slow;
    wire  clk_out;

    clock_divider dut (
        .clk(clk),
        .reset(reset),
        .slow(slow),
        .clk_out(clk_out)
    );

    always #(MASTER_PERIOD / 2) clk = !clk;

    // tallies
    int  cycles = 0;
    int  checks = 0;
    int  failures = 0;
    int  select_changes = 0;
    int  resets = 0;
    int  cut_by_reset = 0;
    real fast_khz = 0.0;
    real slow_khz = 0.0;
    realtime shortest_high = 1.0e9;
    realtime shortest_low = 1.0e9;
    bit  reported = 1'b0;

    task automatic miss(input string what);
        failures++;
        $display("miss at %0.3f ns, cycle %0d: %s", $realtime, cycles, what);
    endtask

    task automatic report;
        if (!reported) begin
            reported = 1'b1;
            $display("cycles = %0d", cycles);
            $display("checks = %0d", checks);
            $display("select_changes = %0d", select_changes);
            $display("resets = %0d", resets);
            $display("cut_by_reset = %0d", cut_by_reset);
            $display("shortest_high_ns = %0.3f", shortest_high);
            $display("shortest_low_ns = %0.3f", shortest_low);
            $display("fast_khz = %0.3f", fast_khz);
            $display("slow_khz = %0.3f", slow_khz);
            $display("failures = %0d", failures);
        end
    endtask

    // reference model
    // A period begins with a rising edge and takes its length from slow at that edge. Reset leaves the
    // model in the first low cycle of a fast period.
    int   period_length = 4;
    int   position = 0;
    bit   model_started = 1'b0;
    logic expected = 1'b0;
    event period_start;

    always @(posedge clk) begin
        cycles++;
        if (reset === 1'b1) begin
            period_length = 4;
            position = 2;
            model_started = 1'b1;
        end else if (reset !== 1'b0) begin
            miss("reset unknown");
        end else if (model_started) begin
            position++;
            if (position == period_length) begin
                if ($isunknown(slow))
                    miss("slow unknown at the start of a period");
                period_length = slow === 1'b1 ? 8 : 4;
                position = 0;
                -> period_start;
            end
        end
        expected = position < period_length / 2;

        if (cycles >= CYCLE_LIMIT) begin
            miss("cycle limit reached");
            report();
            $finish;
        end
    end

    // output against the model
    always @(negedge clk) begin
        if (model_started) begin
            checks++;
            if ($isunknown(clk_out))
                miss("clk_out unknown");
            else if (clk_out !== expected)
                miss($sformatf("clk_out %b, model %b (position %0d of %0d)",
                               clk_out, expected, position, period_length));
        end
    end

    always @(clk_out) begin
        if (model_started && $isunknown(clk_out))
            miss("clk_out went unknown");
    end

    // high and low times
    // A high half cut short by a reset edge is counted apart, because a known output after the first
    // reset edge leaves no way to stretch it.
    logic    previous_out = 1'bx;
    realtime previous_change = 0.0;
    realtime rise_time = 0.0;

    always @(clk_out) begin
        realtime width;
        width = $realtime - previous_change;
        if (!$isunknown(previous_out) && !$isunknown(clk_out)) begin
            if (previous_out === 1'b1 && reset === 1'b1 && width < SHORTEST_HALF - TIME_TOLERANCE) begin
                cut_by_reset++;
            end else begin
                checks++;
                if (width < SHORTEST_HALF - TIME_TOLERANCE)
                    miss($sformatf("%s time of %0.3f ns", previous_out ? "high" : "low", width));
                if (previous_out === 1'b1 && width < shortest_high)
                    shortest_high = width;
                if (previous_out === 1'b0 && width < shortest_low)
                    shortest_low = width;
            end
        end
        if (clk_out === 1'b1)
            rise_time = $realtime;
        previous_out = clk_out;
        previous_change = $realtime;
    end

    // stimulus helpers
    task automatic cycles_at_negedge(input int count);
        repeat (count) @(negedge clk);
    endtask

    task automatic settle(input logic setting);
        slow = setting;
        @(period_start);
        @(period_start);
    endtask

    task automatic check_time(input string what, input realtime measured, input realtime wanted);
        checks++;
        if (measured < wanted - TIME_TOLERANCE || measured > wanted + TIME_TOLERANCE)
            miss($sformatf("%s %0.3f ns, expected %0.3f ns", what, measured, wanted));
    endtask

    task automatic measure(input logic setting, output real khz);
        realtime first;
        settle(setting);
        @(posedge clk_out);
        first = $realtime;
        repeat (8) @(posedge clk_out);
        khz = 1.0e6 / (($realtime - first) / 8);
        check_time("period", ($realtime - first) / 8, (setting ? 8 : 4) * MASTER_PERIOD);
    endtask

    // A change made in any cycle of a period leaves that period whole. Its edges are timed on clk_out
    // here as well as against the model.
    task automatic select_sweep(input logic from_slow);
        int      length;
        realtime start, first_rise, second_rise;
        length = from_slow ? 8 : 4;
        for (int phase = 0; phase < length; phase++) begin
            settle(from_slow);
            start = $realtime;
            cycles_at_negedge(phase + 1);
            slow = !from_slow;
            select_changes++;
            @(posedge clk_out);
            first_rise = $realtime;
            @(posedge clk_out);
            second_rise = $realtime;
            check_time($sformatf("period with the change in cycle %0d", phase),
                       first_rise - start, length * MASTER_PERIOD);
            check_time($sformatf("period after the change in cycle %0d", phase),
                       second_rise - first_rise, (from_slow ? 4 : 8) * MASTER_PERIOD);
        end
    endtask

    // a one-cycle pulse of slow in every cycle of a period
    task automatic select_pulse_sweep(input logic setting);
        int length;
        length = setting ? 8 : 4;
        for (int phase = 0; phase < length; phase++) begin
            settle(setting);
            cycles_at_negedge(phase + 1);
            slow = !setting;
            select_changes++;
            cycles_at_negedge(1);
            slow = setting;
            select_changes++;
            @(period_start);
            @(period_start);
        end
    endtask

    // reset in every cycle of a period, one to three edges long, with slow unknown meanwhile
    task automatic reset_sweep(input logic setting);
        int      length;
        realtime last_reset_edge;
        length = setting ? 8 : 4;
        for (int phase = 0; phase < length; phase++) begin
            settle(setting);
            cycles_at_negedge(phase + 1);
            reset = 1'b1;
            slow = 1'bx;
            resets++;
            cycles_at_negedge(1 + phase % 3);
            reset = 1'b0;
            slow = setting;
            last_reset_edge = $realtime - MASTER_PERIOD / 2;
            @(posedge clk_out);
            check_time($sformatf("first rise after reset in cycle %0d", phase),
                       $realtime - last_reset_edge, 2 * MASTER_PERIOD);
            @(posedge clk_out);
        end
    endtask

    task automatic random_run(input int count);
        integer seed;
        seed = 11;
        for (int step = 0; step < count; step++) begin
            @(negedge clk);
            if (reset) begin
                if ($unsigned($random(seed)) % 2 == 0)
                    reset = 1'b0;
            end else if ($unsigned($random(seed)) % 150 == 0) begin
                reset = 1'b1;
                resets++;
            end
            if ($unsigned($random(seed)) % 6 == 0) begin
                slow = !slow;
                select_changes++;
            end
        end
        reset = 1'b0;
    endtask

    initial begin
        // unknown start, held in reset
        slow = 1'bx;
        @(posedge clk);
        resets++;
        @(negedge clk);
        checks++;
        if (clk_out !== 1'b0)
            miss($sformatf("clk_out %b after the first reset edge", clk_out));
        slow = 1'b1;
        cycles_at_negedge(1);
        slow = 1'b0;
        cycles_at_negedge(1);
        slow = 1'bx;
        cycles_at_negedge(1);
        slow = 1'b0;
        reset = 1'b0;

        // both settings held
        measure(1'b0, fast_khz);
        measure(1'b1, slow_khz);
        measure(1'b0, fast_khz);

        // select changes
        select_sweep(1'b0);
        select_sweep(1'b1);
        select_pulse_sweep(1'b0);
        select_pulse_sweep(1'b1);

        // reset during a count
        reset_sweep(1'b0);
        reset_sweep(1'b1);

        random_run(RANDOM_CYCLES);
        settle(1'b0);

        // frequencies of both settings
        checks += 2;
        if (fast_khz < 256.0 - 1.0e-6 || fast_khz > 256.0 + 1.0e-6)
            miss($sformatf("fast setting at %0.6f kHz", fast_khz));
        if (slow_khz < 128.0 - 1.0e-6 || slow_khz > 128.0 + 1.0e-6)
            miss($sformatf("slow setting at %0.6f kHz", slow_khz));

        report();
        $finish;
    end

endmodule
