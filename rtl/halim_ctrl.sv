// Power-up offset trim search with one code per read mode, and gain decode for the HALIM channel.
`timescale 1ns / 1ps

module halim_ctrl (
    input  logic       clk,     // one rising edge per line while trimming
    input  logic       rst_n,
    input  logic       cmp,     // output above vmid
    input  logic       mode,    // 0 standard, 1 low-noise
    input  logic [1:0] gain,    // 00, 01, 10, 11 for gains 1, 2, 4, 8
    output logic [5:0] trim,
    output logic [2:0] gsel,
    output logic       done
);

    // TRIM CODES
    logic [1:0][5:0] code;      // one per mode
    logic [1:0]      valid;     // code found, one per mode

    // SEARCH STATE
    logic       discarded;      // the first line after reset has been read
    logic [5:0] probe;          // bit under test, one-hot, MSB first, 0 when idle
    logic       owner;          // mode the open search belongs to

    logic       searching;      // the mode on the pin owns the open search
    logic [5:0] test_bit;

    // A search left open by a mode change is dropped rather than resumed. The
    // next edge in an unsearched mode starts that mode over from 100000 and
    // takes the search over, and an edge in a searched mode closes it.
    assign searching = (probe != 6'b000000) && (owner == mode);
    assign test_bit  = searching ? probe : 6'b100000;
    assign done      = valid[mode];
    assign trim      = (done || searching) ? code[mode] : 6'b100000;

    // The first line reads hold nodes that no frame has written yet, so it
    // only clocks the discard flag and never touches a code.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            discarded <= 1'b0;
            code      <= {2{6'b100000}};
            valid     <= 2'b00;
            probe     <= 6'b000000;
            owner     <= 1'b0;
        end else if (!discarded) begin
            discarded <= 1'b1;
        end else if (done) begin
            probe <= 6'b000000;
        end else begin
            if (!cmp)
                code[mode] <= (trim & ~test_bit) | (test_bit >> 1);
            else
                code[mode] <= trim | (test_bit >> 1);
            probe <= test_bit >> 1;
            owner <= mode;
            if (test_bit[0])
                valid[mode] <= 1'b1;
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
