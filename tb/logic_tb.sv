// DVOE logic testbench
`timescale 1ns/1ps

module logic_tb;

    logic       CLK = 0, PD = 1, STE = 0, STO = 0, DSEL = 0;
    logic [7:1] E = '0, O = '0;
    logic [7:1] U;
    logic [2:0] DOUT;
    logic       RST_INT;

    dvoe_logic dut (.*);

    integer seed = 20240611;
    integer failures = 0;
    integer unknown_outputs = 0;
    integer checks = 0;

    // Reference state
    integer rises_since_release = 0;
    integer even_total = 0, odd_total = 0;
    integer last_even = 0, last_odd = 0;
    integer expected_dout = 0;
    logic [7:1] even_units = '0, odd_units = '0;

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

    function automatic logic [7:1] random_code();
        integer count = $unsigned($random(seed)) % 8;
        logic [7:1] bits = '0;
        if ($unsigned($random(seed)) % 4 == 0)
            return 7'($random(seed));
        for (int k = 1; k <= count; k++)
            bits[k] = 1'b1;
        return bits;
    endfunction

    function automatic bit running();
        return !PD && rises_since_release >= 2;
    endfunction

    task automatic clear_reference();
        rises_since_release = 0;
        even_total = 0;
        odd_total = 0;
        last_even = 0;
        last_odd = 0;
        expected_dout = 0;
        even_units = '0;
        odd_units = '0;
    endtask

    task automatic count_unknowns(input string where);
        integer found;
        found = 0;
        for (int k = 1; k <= 7; k++)
            if (U[k] !== 1'b0 && U[k] !== 1'b1) found++;
        for (int k = 0; k < 3; k++)
            if (DOUT[k] !== 1'b0 && DOUT[k] !== 1'b1) found++;
        if (RST_INT !== 1'b0 && RST_INT !== 1'b1) found++;
        if (found > 0)
            $display("  unknown outputs at %0.1f ns (%s): U=%b DOUT=%b RST_INT=%b", $realtime, where, U, DOUT, RST_INT);
        unknown_outputs += found;
    endtask

    task automatic check_outputs(input string where);
        logic [7:1] expected_units;
        logic       expected_reset;
        expected_units = (STE && !DSEL) ? even_units : ~odd_units;
        expected_reset = !PD && rises_since_release >= 2 && rises_since_release <= 25;
        checks++;
        if (U !== expected_units || DOUT !== 3'(expected_dout) || RST_INT !== expected_reset) begin
            failures++;
            if (failures <= 20)
                $display("  mismatch at %0.1f ns (%s): U=%b want %b, DOUT=%0d want %0d, RST_INT=%b want %b",
                         $realtime, where, U, expected_units, DOUT, expected_dout, RST_INT, expected_reset);
        end
    endtask

    task automatic raise_pd();
        PD = 1;
        STE = 0;
        STO = 0;
        DSEL = 0;
        clear_reference();
        #0.2 check_outputs("power-down");
    endtask

    // Run one clock period with the phase timing of clkgen
    task automatic run_period(input realtime period, input realtime pd_rise_at, input realtime pd_fall_at);
        CLK = 1;
        if (!PD) rises_since_release++;
        expected_dout = running() ? last_odd : 0;
        fork
            begin
                #0.6 DSEL = 0;
                #0.4 check_outputs("after rise");
            end
            begin
                #1.5 E = random_code();
                #1.0 if (!PD) begin
                    STE = 1;
                    if (running()) begin
                        last_even = count_ones(E);
                        even_units = unit_pattern(last_even, even_total % 7);
                        even_total += last_even;
                    end
                end
                #1.5 check_outputs("even units");
            end
            begin
                #5.5 O = random_code();
                #1.0 if (!PD) begin
                    STO = 1;
                    if (running()) begin
                        last_odd = last_even + count_ones(O) - 4;
                        last_odd = last_odd < 0 ? 0 : last_odd > 7 ? 7 : last_odd;
                        odd_units = unit_pattern(last_odd, odd_total % 7);
                        odd_total += last_odd;
                    end
                end
                #2.0 check_outputs("before inject");
                #0.8 if (!PD) DSEL = 1;
                #0.7 check_outputs("odd units");
            end
            begin
                #(period / 2) CLK = 0;
                STE = 0;
                expected_dout = running() ? last_even : 0;
                #1.0 check_outputs("after fall");
                #5.5 STO = 0;
                #(period / 2 - 7.0) check_outputs("period end");
                #0.5;
            end
            begin
                if (pd_rise_at > 0) begin
                    #(pd_rise_at) raise_pd();
                end
            end
            begin
                if (pd_fall_at > 0) begin
                    #(pd_fall_at) PD = 0;
                end
            end
        join
    endtask

    task automatic run_periods(input integer count, input realtime period);
        repeat (count) run_period(period, 0, 0);
    endtask

    initial begin
        $display("logic_tb: reset test with PD high from time zero");
        run_periods(4, 50);
        count_unknowns("reset");
        check_outputs("reset");
        $display("logic_tb: after reset, %0d unknown output bits", unknown_outputs);

        $display("logic_tb: release and 40 periods at the fast speed");
        run_period(50, 0, 20);
        run_periods(40, 50);
        count_unknowns("run 1");

        $display("logic_tb: power-down cycle 1");
        run_period(50, 13, 0);
        count_unknowns("power-down 1");
        run_periods(5, 50);
        run_period(50, 0, 37);
        run_periods(40, 50);
        count_unknowns("run 2");

        $display("logic_tb: power-down cycle 2, then the slow speed");
        run_period(50, 31, 0);
        count_unknowns("power-down 2");
        run_periods(3, 400);
        run_period(400, 0, 150);
        run_periods(40, 400);
        count_unknowns("run 3");

        $display("logic_tb: %0d checks done", checks);
        $display("RESULT failures %0d", failures);
        $display("RESULT unknown_outputs %0d", unknown_outputs);
        $finish;
    end

endmodule
