// Self-checking testbench of halim_ctrl around a behavioural model of the trim loop.
`timescale 1ns / 1ps

module halim_ctrl_tb;

    // PINS
    logic       clk = 1'b0;
    logic       rst_n = 1'b1;
    logic       cmp = 1'b0;
    logic [1:0] gain = 2'b00;
    logic [5:0] trim;
    logic [2:0] gsel;
    logic       done;

    halim_ctrl dut (
        .clk   (clk),
        .rst_n (rst_n),
        .cmp   (cmp),
        .gain  (gain),
        .trim  (trim),
        .gsel  (gsel),
        .done  (done)
    );

    // LOOP MODEL
    // Positive charge on the summing node drives out below vmid, and so does a
    // set trim bit: its bottom plate rises from vss to vmid, at the release or
    // whenever the bit is set later, so a code change in line weighs what it
    // weighs at the release. The centring capacitor puts the DAC's zero on
    // code 32.
    localparam real CF_PF   = 2.0;     // feedback capacitor at gain 1
    localparam real HALF_NS = 50.0;

    real  offset_fc;                   // untrimmed charge at the summing node
    real  lsb_fc;                      // DAC charge per code
    real  comparator_mv;               // comparator threshold above vmid
    logic rail_cmp;                    // what the unwritten hold node gives

    function automatic real output_mv(input integer code);  // out - vmid
        output_mv = -(offset_fc + ($itor(code) - 32.0) * lsb_fc) / CF_PF;
    endfunction

    function automatic logic above_threshold(input integer code);
        above_threshold = output_mv(code) > comparator_mv;
    endfunction

    // A search that keeps a bit while out stays above the threshold ends on
    // the highest code that still leaves out above it, so the trimmed output
    // sits 0 to 1 LSB above the comparator's threshold. That code is taken as
    // the best one, found here over all 64 codes.
    function automatic integer best_code();
        integer code;
        best_code = 0;
        for (code = 1; code < 64; code = code + 1)
            if (above_threshold(code))
                best_code = code;
    endfunction

    // Bin of a code, from 0 at its lower edge to 1 at its upper edge. Within
    // it, the code keeps out above the threshold and the next code does not.
    function automatic real bin_offset(input integer code, input real position);
        bin_offset = -($itor(code) - 31.0 - position) * lsb_fc - comparator_mv * CF_PF;
    endfunction

    function automatic logic [2:0] gain_select(input logic [1:0] code);
        case (code)
            2'b00:   gain_select = 3'b111;
            2'b01:   gain_select = 3'b011;
            2'b10:   gain_select = 3'b001;
            default: gain_select = 3'b000;
        endcase
    endfunction

    // CHECKS
    integer failures = 0;
    string  case_name;

    task automatic check(input logic ok, input string what);
        if (ok !== 1'b1) begin
            failures = failures + 1;
            $display("FAIL %s: %s", case_name, what);
        end
    endtask

    // A done that falls outside a reset is caught whenever it happens.
    always @(negedge done)
        if (rst_n === 1'b1)
            check(1'b0, "done fell without a reset");

    // STIMULUS
    // The clock and every input stay at 0 or 1, because an unknown phase on
    // clk counts as an extra edge in the simulator.
    task automatic line(input logic decision);
        cmp = decision;
        #(HALF_NS) clk = 1'b1;
        #(HALF_NS) clk = 1'b0;
    endtask

    task automatic check_forced_gain(input string when);
        integer code;
        for (code = 0; code < 4; code = code + 1) begin
            gain = code[1:0];
            #1;
            check(gsel === 3'b111,
                  $sformatf("gsel %b with gain %b %s, expected 111", gsel, gain, when));
        end
    endtask

    task automatic check_restart(input string when);
        check(trim === 6'b100000, $sformatf("trim %b %s, expected 100000", trim, when));
        check(done === 1'b0, $sformatf("done %b %s, expected 0", done, when));
        check(gsel === 3'b111,
              $sformatf("gsel %b with gain %b %s, expected 111", gsel, gain, when));
    endtask

    task automatic reset_pulse(input logic [1:0] case_gain);
        gain = case_gain;
        clk = 1'b0;
        rst_n = 1'b1;
        #(HALF_NS) rst_n = 1'b0;
        #(HALF_NS) check_restart("while reset is held");
        rst_n = 1'b1;
        #(HALF_NS) check_restart("after reset");
    endtask

    // Discarded line and the first decisions, with the decision taken by the
    // model on whatever code the logic presents.
    task automatic decide(input integer decisions, input logic [1:0] case_gain);
        integer bit_index;
        logic [5:0] kept;
        logic [5:0] trial;
        logic [5:0] expected;

        check_forced_gain("before the discarded line");
        gain = case_gain;
        line(rail_cmp);
        check(trim === 6'b100000,
              $sformatf("trim %b after the discarded line read cmp %b, expected 100000",
                        trim, rail_cmp));
        check(done === 1'b0, $sformatf("done %b after the discarded line", done));

        kept = 6'b000000;
        for (bit_index = 5; bit_index > 5 - decisions; bit_index = bit_index - 1) begin
            trial = kept | (6'b000001 << bit_index);
            check(trim === trial,
                  $sformatf("decision on bit %0d reads code %b, expected %b",
                            bit_index, trim, trial));
            check_forced_gain($sformatf("before the decision on bit %0d", bit_index));
            gain = case_gain;
            line(above_threshold(trim));

            if (above_threshold(trial))
                kept = trial;
            expected = (bit_index > 0) ? kept | (6'b000001 << (bit_index - 1)) : kept;
            check(trim === expected,
                  $sformatf("trim %b after the decision on bit %0d, expected %b",
                            trim, bit_index, expected));
            check(done === (bit_index == 0),
                  $sformatf("done %b after the decision on bit %0d", done, bit_index));
        end
    endtask

    task automatic search(input real offset, input real lsb, input real comparator,
                          input logic rail, input logic [1:0] case_gain,
                          input integer expected_code);
        integer index;
        logic [5:0] final_code;

        offset_fc = offset;
        lsb_fc = lsb;
        comparator_mv = comparator;
        rail_cmp = rail;
        case_name = $sformatf("offset %.3f fC, LSB %.3f fC, comparator %.2f mV, rail %b, gain %b",
                              offset, lsb, comparator, rail, case_gain);

        reset_pulse(case_gain);
        decide(6, case_gain);

        final_code = trim;
        check(trim === best_code(),
              $sformatf("final code %0d, best %0d", trim, best_code()));
        check(trim === expected_code,
              $sformatf("final code %0d, expected %0d from the bin", trim, expected_code));

        // RESULT HOLDS
        for (index = 0; index < 4; index = index + 1) begin
            line(index[0]);
            check(done === 1'b1, $sformatf("done %b on line %0d after the search", done, index + 1));
            check(trim === final_code,
                  $sformatf("trim %b on line %0d after the search, expected %b",
                            trim, index + 1, final_code));
        end

        // GAIN DECODE
        for (index = 0; index < 4; index = index + 1) begin
            gain = index[1:0];
            #1;
            check(gsel === gain_select(gain),
                  $sformatf("gsel %b for gain %b after done, expected %b",
                            gsel, gain, gain_select(gain)));
        end
        gain = case_gain;
    endtask

    // CASES
    real    lsb_list[0:2];
    real    comparator_list[0:2];
    real    position_list[0:2];
    integer set;
    integer place;
    integer code;
    integer step;
    real    beyond;                  // LSBs past the outer bin edge

    initial begin
        // Nominal LSB and a spread of +/- 10%, with the comparator at 0 and
        // at three sigma either way.
        lsb_list[0] = 2.42;  comparator_list[0] = 0.0;
        lsb_list[1] = 2.18;  comparator_list[1] = 2.4;
        lsb_list[2] = 2.66;  comparator_list[2] = -2.4;

        // Offsets near the edges stay 2% of an LSB inside, clear of rounding.
        position_list[0] = 0.02;
        position_list[1] = 0.5;
        position_list[2] = 0.98;

        // EVERY CODE FROM ITS BIN
        for (set = 0; set < 3; set = set + 1)
            for (place = 0; place < 3; place = place + 1)
                for (code = 0; code < 64; code = code + 1) begin
                    lsb_fc = lsb_list[set];
                    comparator_mv = comparator_list[set];
                    search(bin_offset(code, position_list[place]), lsb_list[set],
                           comparator_list[set], code[0] ^ place[0], code[1:0], code);
                end

        // BEYOND THE RANGE
        // Offsets from just past the outer bin edges to a whole DAC span
        // beyond them.
        for (set = 0; set < 3; set = set + 1) begin
            lsb_fc = lsb_list[set];
            comparator_mv = comparator_list[set];
            for (step = 0; step < 3; step = step + 1) begin
                beyond = 0.05 + 31.5 * step;
                search(bin_offset(0, 1.0 + beyond), lsb_list[set], comparator_list[set],
                       step[0], 2'b11, 0);
                search(bin_offset(63, -beyond), lsb_list[set], comparator_list[set],
                       ~step[0], 2'b01, 63);
            end
        end

        // RESET DURING THE SEARCH
        // Three decisions, then a reset between clock edges and a whole
        // search from the start. 10.2 fC gives -5.1 mV at code 100000, close
        // to the channel's untrimmed offset at tt, and ends at code 27.
        offset_fc = 10.2;
        lsb_fc = 2.42;
        comparator_mv = 0.0;
        rail_cmp = 1'b1;
        case_name = "reset after three decisions";
        reset_pulse(2'b11);
        decide(3, 2'b11);
        #(HALF_NS / 2) rst_n = 1'b0;
        #1 check_restart("once reset is asserted in the search");
        #(HALF_NS) rst_n = 1'b1;
        #(HALF_NS) check_restart("after the reset in the search");
        decide(6, 2'b11);
        check(trim === 6'd27, $sformatf("final code %0d after the restart, expected 27", trim));

        // RESET ON A CLOCK EDGE
        // A reset pulse that covers a rising edge must still restart the search.
        case_name = "reset pulse over a clock edge";
        line(1'b0);
        rst_n = 1'b0;
        line(1'b1);
        check_restart("with the clock running in reset");
        rst_n = 1'b1;
        #(HALF_NS) check_restart("after the reset over a clock edge");
        decide(6, 2'b10);
        check(trim === 6'd27, $sformatf("final code %0d after the restart, expected 27", trim));

        $display("failures = %0d", failures);
        $finish;
    end

endmodule
