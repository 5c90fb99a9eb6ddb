// DVOE logic testbench
`timescale 1ns/1ps

module logic_tb;

    // Edges after the gated clock's rise, from the clock plan
    localparam realtime EVEN_DATA_AT = 0.6;
    localparam realtime STE_AT = 1.6;
    localparam realtime ODD_DATA_AT = 4.6;
    localparam realtime STO_AT = 8.4;
    localparam realtime SETTLE = 1.0;
    localparam int WAKE_PERIODS = 8;
    localparam int RELEASES = 3;

    logic       pad_clock = 0, PD, STE = 0, STO = 0;
    logic [7:1] E = '0, O = '0;
    wire        CLK;
    wire  [7:1] U;
    wire  [2:0] DOUT;
    wire        RST_INT;

    // Gate the clock as the receiver does
    assign CLK = pad_clock && !PD;

    dvoe_logic dut (.*);

    integer seed = 20240611;
    integer failures = 0;
    integer unknown_outputs = 0;
    integer checks = 0;

    // Reference state
    integer rises_since_release = 0;
    integer even_pointer = 0, odd_pointer = 0;
    integer last_even = 0, last_odd = 0;
    logic [7:1] expected_units = '1;
    logic [2:0] expected_dout = '0;
    logic       expected_reset = 0;

    // Directed codes, consumed before random ones
    integer directed_even[$], directed_odd[$];
    integer top_clips = 0, bottom_clips = 0;

    // Edge bookkeeping for the output watch
    integer strobes = 0, clock_edges = 0;
    realtime strobe_time = 0, clock_edge_time = 0;
    integer unit_seen[7:1], dout_seen[3], reset_seen;
    logic [7:1] last_units;
    logic [2:0] last_dout;
    logic       last_reset;
    integer wake_start = 0, wakes_measured = 0;

    function automatic integer count_ones(input logic [7:1] bits);
        integer total = 0;
        for (int k = 1; k <= 7; k++)
            if (bits[k] === 1'b1)
                total++;
        return total;
    endfunction

    // Units in use start at the pointer and wrap around the seven elements
    function automatic logic [7:1] unit_pattern(input integer count, input integer pointer);
        logic [7:1] units = '0;
        for (int k = 1; k <= 7; k++)
            units[k] = (((k - 1 - pointer) % 7 + 7) % 7) < count;
        return units;
    endfunction

    function automatic logic [7:1] thermometer(input integer count);
        logic [7:1] bits = '0;
        for (int k = 1; k <= count; k++)
            bits[k] = 1'b1;
        return bits;
    endfunction

    function automatic logic [7:1] random_code();
        if ($unsigned($random(seed)) % 4 == 0)
            return 7'($random(seed));
        return thermometer($unsigned($random(seed)) % 8);
    endfunction

    function automatic bit running();
        return PD === 1'b0 && rises_since_release >= 2;
    endfunction

    task automatic queue_clip_codes();
        integer even_counts[$] = '{7, 7, 7, 6, 6, 5, 7, 4, 0, 0, 0, 0, 1, 1, 2, 3, 0};
        integer odd_counts[$]  = '{5, 6, 7, 6, 7, 7, 4, 7, 0, 1, 2, 3, 0, 2, 1, 0, 4};
        foreach (even_counts[i]) begin
            directed_even.push_back(even_counts[i]);
            directed_odd.push_back(odd_counts[i]);
        end
    endtask

    task automatic clear_reference();
        rises_since_release = 0;
        even_pointer = 0;
        odd_pointer = 0;
        last_even = 0;
        last_odd = 0;
        expected_units = '1;
        expected_dout = '0;
        expected_reset = 0;
        wake_start = 0;
    endtask

    task automatic count_unknowns(input string where);
        integer found = 0;
        for (int k = 1; k <= 7; k++)
            if (U[k] !== 1'b0 && U[k] !== 1'b1) found++;
        for (int k = 0; k < 3; k++)
            if (DOUT[k] !== 1'b0 && DOUT[k] !== 1'b1) found++;
        if (RST_INT !== 1'b0 && RST_INT !== 1'b1) found++;
        if (found > 0)
            $display("  unknown outputs at %0.2f ns (%s): U=%b DOUT=%b RST_INT=%b",
                     $realtime, where, U, DOUT, RST_INT);
        unknown_outputs += found;
    endtask

    task automatic fail(input string message);
        failures++;
        if (failures <= 30)
            $display("  failure at %0.2f ns: %s", $realtime, message);
    endtask

    task automatic check_outputs(input string where);
        checks++;
        count_unknowns(where);
        if (U !== expected_units || DOUT !== expected_dout || RST_INT !== expected_reset)
            fail($sformatf("%s: U=%b want %b, DOUT=%0d want %0d, RST_INT=%b want %b",
                           where, U, expected_units, DOUT, expected_dout, RST_INT, expected_reset));
    endtask

    // Count clocks, update the reference codes and drive one period
    always @(posedge CLK) begin : period
        logic [7:1] even_bits, odd_bits;

        rises_since_release++;
        expected_dout = running() ? 3'(last_odd) : '0;
        expected_reset = running() && rises_since_release < 2 + WAKE_PERIODS;

        if (running() && directed_even.size() > 0) begin
            even_bits = thermometer(directed_even.pop_front());
            odd_bits = thermometer(directed_odd.pop_front());
        end else begin
            even_bits = random_code();
            odd_bits = random_code();
        end

        #(EVEN_DATA_AT) E = even_bits;
        #(STE_AT - EVEN_DATA_AT) if (CLK) begin
            strobes++;
            strobe_time = $realtime;
            STE = 1;
        end
        #(ODD_DATA_AT - STE_AT) O = odd_bits;
        #(STO_AT - ODD_DATA_AT) if (CLK) begin
            strobes++;
            strobe_time = $realtime;
            STO = 1;
        end
    end

    always @(negedge CLK) begin
        STE = 0;
        STO = 0;
        if (running())
            expected_dout = 3'(last_even);
    end

    // Reference DWA model at the strobes
    always @(posedge STE) begin
        if (running()) begin
            last_even = count_ones(E);
            expected_units = unit_pattern(last_even, even_pointer);
            even_pointer = (even_pointer + last_even) % 7;
        end
        #(SETTLE) check_outputs("after STE");
    end

    always @(posedge STO) begin
        if (running()) begin
            last_odd = last_even + count_ones(O) - 4;
            if (last_odd > 7) top_clips++;
            if (last_odd < 0) bottom_clips++;
            last_odd = last_odd < 0 ? 0 : last_odd > 7 ? 7 : last_odd;
            expected_units = ~unit_pattern(last_odd, odd_pointer);
            odd_pointer = (odd_pointer + last_odd) % 7;
        end
        #(SETTLE) check_outputs("after STO");
    end

    // Check every output after each pad clock edge, in power-down too
    always @(posedge pad_clock) begin
        #(SETTLE) check_outputs("after clock rise");
    end

    always @(negedge pad_clock) begin
        #(SETTLE) check_outputs("after clock fall");
    end

    // Watch U between strobes
    // A bit may change once per strobe and only within SETTLE of it. The counters are advanced
    // before the strobe rises, so a change in the same time step as the strobe is counted too.
    always @(U) begin
        for (int k = 1; k <= 7; k++)
            if (PD === 1'b0 && U[k] !== last_units[k]) begin
                if (unit_seen[k] == strobes)
                    fail($sformatf("U%0d changed twice after one strobe", k));
                else if ($realtime - strobe_time > SETTLE)
                    fail($sformatf("U%0d changed %0.2f ns after the last strobe", k, $realtime - strobe_time));
                unit_seen[k] = strobes;
            end
        last_units = U;
    end

    // Watch DOUT and RST_INT between clock edges
    always @(DOUT) begin
        for (int k = 0; k < 3; k++)
            if (PD === 1'b0 && DOUT[k] !== last_dout[k]) begin
                if (dout_seen[k] == clock_edges)
                    fail($sformatf("DOUT%0d changed twice after one clock edge", k));
                else if ($realtime - clock_edge_time > SETTLE)
                    fail($sformatf("DOUT%0d changed %0.2f ns after the last clock edge", k,
                                   $realtime - clock_edge_time));
                dout_seen[k] = clock_edges;
            end
        last_dout = DOUT;
    end

    always @(RST_INT) begin
        if (PD === 1'b0 && RST_INT !== last_reset) begin
            if (reset_seen == clock_edges || $realtime - clock_edge_time > SETTLE)
                fail("RST_INT changed away from a clock edge");
            reset_seen = clock_edges;
            if (RST_INT === 1'b1) begin
                wake_start = rises_since_release;
                if (wake_start != 2)
                    fail($sformatf("RST_INT rose at clock %0d after release, want 2", wake_start));
            end else if (wake_start > 0) begin
                $display("logic_tb: RST_INT high for %0d clocks from the synchronised release",
                         rises_since_release - wake_start);
                if (rises_since_release - wake_start != WAKE_PERIODS)
                    fail($sformatf("RST_INT high for %0d clocks, want %0d",
                                   rises_since_release - wake_start, WAKE_PERIODS));
                wakes_measured++;
                wake_start = 0;
            end
        end
        last_reset = RST_INT;
    end

    task automatic run_clocks(input integer count, input realtime period);
        repeat (count) begin
            clock_edges++;
            clock_edge_time = $realtime;
            pad_clock = 1;
            #(period / 2);
            clock_edges++;
            clock_edge_time = $realtime;
            pad_clock = 0;
            #(period / 2);
        end
    endtask

    // PD gates the clock, so its edges count as clock edges and strobes for the watch
    task automatic set_pd_after(input realtime delay, input logic level);
        #(delay);
        strobes++;
        strobe_time = $realtime;
        clock_edges++;
        clock_edge_time = $realtime;
        PD = level;
        if (level)
            clear_reference();
    endtask

    initial begin
        foreach (unit_seen[k]) unit_seen[k] = -1;
        foreach (dout_seen[k]) dout_seen[k] = -1;
        reset_seen = -1;

        $display("logic_tb: reset test with PD high from time zero");
        PD = 1;
        run_clocks(4, 50);
        $display("logic_tb: after reset, %0d unknown output bits", unknown_outputs);

        $display("logic_tb: release in the low half, 60 clocks at the fast speed with clip codes");
        fork
            run_clocks(1, 50);
            set_pd_after(37, 0);
        join
        run_clocks(20, 50);
        queue_clip_codes();
        run_clocks(40, 50);
        count_unknowns("run 1");

        $display("logic_tb: power-down cycle 1, asserted and released in the high half");
        fork
            run_clocks(1, 50);
            set_pd_after(13, 1);
        join
        run_clocks(5, 50);
        fork
            run_clocks(1, 50);
            set_pd_after(12, 0);
        join
        run_clocks(40, 50);
        count_unknowns("run 2");

        $display("logic_tb: power-down cycle 2, then the slow speed with clip codes");
        fork
            run_clocks(1, 50);
            set_pd_after(31, 1);
        join
        run_clocks(3, 400);
        fork
            run_clocks(1, 400);
            set_pd_after(250, 0);
        join
        queue_clip_codes();
        run_clocks(40, 400);
        count_unknowns("run 3");

        if (wakes_measured != RELEASES)
            fail($sformatf("%0d wake intervals measured, want %0d", wakes_measured, RELEASES));
        if (top_clips < 12 || bottom_clips < 16)
            fail($sformatf("only %0d top and %0d bottom clips reached", top_clips, bottom_clips));

        $display("logic_tb: %0d checks, %0d top clips, %0d bottom clips", checks, top_clips, bottom_clips);
        $display("RESULT failures %0d", failures);
        $display("RESULT unknown_outputs %0d", unknown_outputs);
        $finish;
    end

endmodule
