// Power-up offset trim search and gain decode for the HALIM channel.
`timescale 1ns / 1ps

module halim_ctrl (
    input  logic       clk,     // one rising edge per line while trimming
    input  logic       rst_n,
    input  logic       cmp,     // output above vmid
    input  logic [1:0] gain,    // 00, 01, 10, 11 for gains 1, 2, 4, 8
    output logic [5:0] trim,
    output logic [2:0] gsel,
    output logic       done
);

    // SEARCH STATE
    logic       discarded;      // the first line after reset has been read
    logic [5:0] probe;          // bit under test, one-hot, MSB first

    // The first line reads hold nodes that no frame has written yet, so it
    // only clocks the discard flag and never touches the code.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            discarded <= 1'b0;
            probe     <= 6'b100000;
            trim      <= 6'b100000;
            done      <= 1'b0;
        end else if (!discarded) begin
            discarded <= 1'b1;
        end else if (!done) begin
            if (!cmp)
                trim <= (trim & ~probe) | (probe >> 1);
            else
                trim <= trim | (probe >> 1);
            probe <= probe >> 1;
            if (probe[0])
                done <= 1'b1;
        end
    end

    // GAIN DECODE
    always_comb begin
        if (!done)
            gsel = 3'b111;
        else
            case (gain)
                2'b00:   gsel = 3'b111;
                2'b01:   gsel = 3'b011;
                2'b10:   gsel = 3'b001;
                default: gsel = 3'b000;
            endcase
    end

endmodule
