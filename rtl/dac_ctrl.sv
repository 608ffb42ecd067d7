// Code register, CCII gain select and power-up gain trim of the current DAC.
`timescale 1ns/1ps

module dac_ctrl #(
    // The set-up is held this many cycles after the release, so that a short reset still
    // leaves NB and a core woken from code 0 settled before the first comparison.
    parameter int SETTLE_CYCLES = 32
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic [7:0] code,
    input  logic       cmp,
    output logic [7:0] dac_code,
    output logic [1:0] beta,
    output logic [4:0] trim,
    output logic [30:0] trim_units,  // finger n steered to X while trim > n
    output logic       half,
    output logic       sel_sum,
    output logic       iref_en,
    output logic       sum_rst,
    output logic       strobe,
    output logic       ready
);

    logic       started;   // set once the settling wait is over
    logic [5:0] wait_count;
    logic       searching;
    logic [1:0] phase;     // 0 apply, 1 settle, 2 integrate, 3 strobe
    logic [4:0] mask;      // trim bit under trial
    logic [4:0] trim_after; // trim code once the bit under trial is decided
    logic       last_edge;  // the search's last cycle, which applies the result

    assign trim_after = (cmp ? trim & ~mask : trim) | (mask >> 1);
    assign last_edge = searching && phase == 2'd3 && mask[0];

    // Gain group of the CCII from the leading one: 64 to 255, 16 to 63, 4 to 15, 0 to 3
    function automatic logic [1:0] beta_of(input logic [7:0] value);
        if (value[7:6] != 2'b00)
            return 2'd0;
        else if (value[5:4] != 2'b00)
            return 2'd1;
        else if (value[3:2] != 2'b00)
            return 2'd2;
        else
            return 2'd3;
    endfunction

    // Thermometer code of the unit trim fingers
    function automatic logic [30:0] units_of(input logic [4:0] value);
        return 31'((32'd1 << value) - 32'd1);
    endfunction

    // TRIM SEARCH
    // Every output is a flop, so the analog switches never see a decode glitch.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            started   <= 1'b0;
            wait_count <= 6'd0;
            searching <= 1'b0;
            phase     <= 2'd0;
            mask      <= 5'b10000;
            trim      <= 5'd15;
            trim_units <= units_of(5'd15);
            half      <= 1'b1;
            iref_en   <= 1'b1;
            sum_rst   <= 1'b1;
            strobe    <= 1'b0;
            ready     <= 1'b0;
        end else if (!started) begin
            wait_count <= wait_count + 6'd1;
            if (wait_count == 6'(SETTLE_CYCLES - 1))
                started <= 1'b1;
        end else if (!searching && !ready) begin
            searching <= 1'b1;
            trim      <= mask;
            trim_units <= units_of(mask);
            half      <= 1'b0;
        end else if (searching) begin
            phase <= phase + 2'd1;
            case (phase)
                2'd1: sum_rst <= 1'b0;
                2'd2: strobe  <= 1'b1;
                2'd3: begin
                    strobe  <= 1'b0;
                    sum_rst <= 1'b1;
                    mask    <= mask >> 1;
                    trim    <= trim_after;
                    trim_units <= units_of(trim_after);
                    if (mask[0]) begin
                        searching <= 1'b0;
                        half      <= 1'b1;
                        iref_en   <= 1'b0;
                        ready     <= 1'b1;
                    end
                end
                default: ;
            endcase
        end
    end

    // CODE REGISTER
    // The first code loads on the edge that opens IREF, so the full scale never flows into SUM
    // without IREF. Code 0 keeps one unit in the array with the output on M23s into SUM, so the
    // gate loop and its offset integrator stay closed while OUT carries nothing.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            dac_code <= 8'd255;
            beta     <= 2'd0;
            sel_sum  <= 1'b1;
        end else if (ready || last_edge) begin
            dac_code <= (code == 8'd0) ? 8'd1 : code;
            beta     <= beta_of(code);
            sel_sum  <= code == 8'd0;
        end
    end

endmodule
