// DVOE odd code and DWA logic
`timescale 1ns/1ps

module dvoe_logic (
    input  logic       CLK,
    input  logic       PD,
    input  logic       STE,
    input  logic       STO,
    input  logic [7:1] E,
    input  logic [7:1] O,
    output logic [7:1] U,
    output logic [2:0] DOUT,
    output logic       RST_INT
);

    localparam int WAKE_PERIODS = 8;
    localparam int WAKE_WIDTH = $clog2(WAKE_PERIODS);

    function automatic logic [2:0] ones(input logic [6:0] bits);
        logic [2:0] total;
        total = '0;
        for (int i = 0; i < 7; i++)
            total = total + {2'b00, bits[i]};
        return total;
    endfunction

    function automatic logic [2:0] advance(input logic [2:0] pointer, input logic [2:0] step);
        logic [3:0] sum;
        sum = {1'b0, pointer} + {1'b0, step};
        return (sum >= 4'd7) ? 3'(sum - 4'd7) : sum[2:0];
    endfunction

    // Thermometer of a count, rotated to start at the pointer
    function automatic logic [6:0] rotated(input logic [2:0] count, input logic [2:0] pointer);
        logic [13:0] doubled;
        logic [6:0]  therm;
        therm = 7'(~(7'h7f << count));
        doubled = {7'b0, therm} << pointer;
        return doubled[6:0] | doubled[13:7];
    endfunction

    // Synchronise the release of PD
    logic sync_first, run;

    always_ff @(posedge CLK or posedge PD) begin
        if (PD) begin
            sync_first <= 1'b0;
            run        <= 1'b0;
        end else begin
            sync_first <= 1'b1;
            run        <= sync_first;
        end
    end

    // Hold the integrators in reset after release
    // RST_INT rises on the clock edge that releases run and falls WAKE_PERIODS clocks later.
    logic [WAKE_WIDTH-1:0] wake_count;

    always_ff @(posedge CLK or posedge PD) begin
        if (PD) begin
            wake_count <= '0;
            RST_INT    <= 1'b0;
        end else if (!run) begin
            RST_INT <= sync_first;
        end else if (RST_INT) begin
            if (wake_count == WAKE_WIDTH'(WAKE_PERIODS - 1))
                RST_INT <= 1'b0;
            else
                wake_count <= wake_count + 1'b1;
        end
    end

    // Capture the even code and advance its pointer
    logic [2:0] even_count, even_pointer, even_next;
    logic [7:1] even_word, odd_word;

    assign even_next = ones(E);

    always_ff @(posedge STE or negedge run) begin
        if (!run) begin
            even_count   <= '0;
            even_pointer <= '0;
            even_word    <= '0;
        end else begin
            even_count   <= even_next;
            even_pointer <= advance(even_pointer, even_next);
            even_word    <= rotated(even_next, even_pointer) ^ odd_word;
        end
    end

    // Form the odd code and advance its pointer
    logic [3:0] odd_sum;
    logic [2:0] odd_next, odd_count, odd_pointer;

    always_comb begin
        odd_sum  = {1'b0, even_count} + {1'b0, ones(O)};
        odd_next = (odd_sum < 4'd4) ? 3'd0 : (odd_sum > 4'd11) ? 3'd7 : 3'(odd_sum - 4'd4);
    end

    // The odd pattern is complemented because the DAC injects -Yo.
    always_ff @(posedge STO or negedge run) begin
        if (!run) begin
            odd_count   <= '0;
            odd_pointer <= '0;
            odd_word    <= '1;
        end else begin
            odd_count   <= odd_next;
            odd_pointer <= advance(odd_pointer, odd_next);
            odd_word    <= ~rotated(odd_next, odd_pointer) ^ even_word;
        end
    end

    // Drive the unit controls
    // Each strobe loads only its own word with the wanted pattern XOR the other word, so every
    // bit of U changes once, one clock-to-output delay after the strobe, and never shows a stale
    // pattern in between.
    assign U = even_word ^ odd_word;

    // Send codes on both clock edges
    // The two registers are combined by XOR so that DOUT never passes through a clock mux.
    logic [2:0] rise_word, fall_word;

    always_ff @(posedge CLK or negedge run) begin
        if (!run)
            rise_word <= '0;
        else
            rise_word <= odd_count ^ fall_word;
    end

    always_ff @(negedge CLK or negedge run) begin
        if (!run)
            fall_word <= '0;
        else
            fall_word <= even_count ^ rise_word;
    end

    assign DOUT = rise_word ^ fall_word;

endmodule
