// Reset test of halim_ctrl from unknown register state.
`timescale 1ns / 1ps

module halim_ctrl_reset_tb;

    // PINS
    logic       clk = 1'b0;
    logic       rst_n = 1'b1;
    logic       cmp = 1'b0;
    logic       mode = 1'b0;
    logic [1:0] gain = 2'b10;
    logic [5:0] trim;
    logic [2:0] gsel;
    logic       done;

    halim_ctrl dut (
        .clk   (clk),
        .rst_n (rst_n),
        .cmp   (cmp),
        .mode  (mode),
        .gain  (gain),
        .trim  (trim),
        .gsel  (gsel),
        .done  (done)
    );

    localparam integer CLOCKS = 10;
    localparam real HALF_NS = 50.0;

    integer unknown_outputs = 0;
    integer cycle;

    task automatic sample(input string when);
        integer index;
        integer count;
        logic [9:0] outputs;
        outputs = {trim, gsel, done};
        count = 0;
        for (index = 0; index < 10; index = index + 1)
            if ($isunknown(outputs[index]))
                count = count + 1;
        if (count > 0)
            $display("UNKNOWN %s: trim %b gsel %b done %b", when, trim, gsel, done);
        unknown_outputs = unknown_outputs + count;
    endtask

    // The outputs are read with mode at either level, and mode is put back.
    task automatic sample_modes(input string when);
        sample($sformatf("%s, mode %b", when, mode));
        mode = !mode;
        #1 sample($sformatf("%s, mode %b", when, mode));
        mode = !mode;
        #1;
    endtask

    initial begin
        // STARTING STATE
        // The registers have no initial values. If they were already known
        // here, the test could not show that the reset sets them, so it stops
        // without a result.
        #(HALF_NS);
        if (!$isunknown(trim) || !$isunknown(done)) begin
            $display("ERROR trim %b and done %b are known before reset", trim, done);
            $finish;
        end

        // POWER-ON PULSE
        // rst_n starts high so that the reset arrives as a falling edge, as
        // in the channel bench.
        rst_n = 1'b0;
        #(HALF_NS) sample_modes("while reset is held");
        #(4 * HALF_NS) rst_n = 1'b1;
        #(HALF_NS) sample_modes("after reset, before the first clock");

        // LINES
        // Mode changes between lines 3 and 4 and between lines 7 and 8, so
        // both modes take edges.
        for (cycle = 1; cycle <= CLOCKS; cycle = cycle + 1) begin
            cmp = cycle[0];
            mode = cycle[2];
            gain = cycle[1:0];
            #(HALF_NS) clk = 1'b1;
            #(HALF_NS) clk = 1'b0;
            sample_modes($sformatf("after clock %0d", cycle));
        end

        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
