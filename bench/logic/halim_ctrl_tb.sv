// Self-checking testbench of halim_ctrl around a behavioural model of the trim loop.
`timescale 1ns / 1ps

module halim_ctrl_tb;

    // PINS
    logic       clk = 1'b0;
    logic       rst_n = 1'b1;
    logic       cmp = 1'b0;
    logic       mode = 1'b0;
    logic [1:0] gain = 2'b00;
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

    // LOOP MODEL
    // Positive charge on the summing node drives out below vmid, and so does a
    // set trim bit: its bottom plate rises from vss to vmid, at the release or
    // whenever the bit is set later, so a code change in line weighs what it
    // weighs at the release. The centring capacitor puts the DAC's zero on
    // code 32. Only the untrimmed charge differs between the two modes.
    localparam real CF_PF   = 2.0;     // feedback capacitor at gain 1
    localparam real HALF_NS = 50.0;

    real  offset_fc [0:1];             // untrimmed charge at the summing node, per mode
    real  lsb_fc;                      // DAC charge per code
    real  comparator_mv;               // comparator threshold above vmid
    logic rail_cmp;                    // what the unwritten hold node gives

    function automatic real output_mv(input logic read_mode, input integer code);  // out - vmid
        output_mv = -(offset_fc[read_mode] + ($itor(code) - 32.0) * lsb_fc) / CF_PF;
    endfunction

    function automatic logic above_threshold(input integer code);
        above_threshold = output_mv(mode, code) > comparator_mv;
    endfunction

    // A search that keeps a bit while out stays above the threshold ends on
    // the highest code that still leaves out above it, so the trimmed output
    // sits 0 to 1 LSB above the comparator's threshold. That code is taken as
    // the best one, found here over all 64 codes.
    function automatic integer best_code_of(input logic read_mode);
        integer code;
        best_code_of = 0;
        for (code = 1; code < 64; code = code + 1)
            if (output_mv(read_mode, code) > comparator_mv)
                best_code_of = code;
    endfunction

    function automatic integer best_code();
        best_code = best_code_of(mode);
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

    // A done that falls outside a reset or a mode change is caught whenever
    // it happens.
    realtime mode_changed_ns = -1.0;

    always @(negedge done)
        if (rst_n === 1'b1 && $realtime != mode_changed_ns)
            check(1'b0, "done fell without a reset or a mode change");

    // With the two modes' codes apart, no trial of one search lands on the
    // other mode's code, so trim must never show it while the modes are
    // watched. It is read at the edge, as the comparator decides on it.
    logic watch_modes = 1'b0;

    always @(posedge clk)
        if (watch_modes && rst_n === 1'b1)
            check(trim !== best_code_of(!mode),
                  $sformatf("trim %b in mode %b at a clock edge is the code of mode %b",
                            trim, mode, !mode));

    // STIMULUS
    // The clock and every input stay at 0 or 1, because an unknown phase on
    // clk counts as an extra edge in the simulator.
    task automatic line(input logic decision);
        cmp = decision;
        #(HALF_NS) clk = 1'b1;
        #(HALF_NS) clk = 1'b0;
    endtask

    task automatic set_mode(input logic read_mode);
        mode_changed_ns = $realtime;
        mode = read_mode;
        #1;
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

    task automatic check_found(input logic [5:0] code, input string when);
        check(trim === code, $sformatf("trim %b %s, expected %b", trim, when, code));
        check(done === 1'b1, $sformatf("done %b %s, expected 1", done, when));
        check(gsel === gain_select(gain),
              $sformatf("gsel %b with gain %b %s, expected %b",
                        gsel, gain, when, gain_select(gain)));
    endtask

    // Lines after a search, with the decision alternating
    task automatic hold_lines(input integer lines, input logic [5:0] code);
        integer index;
        for (index = 0; index < lines; index = index + 1) begin
            line(index[0]);
            check(done === 1'b1, $sformatf("done %b on line %0d after the search", done, index + 1));
            check(trim === code,
                  $sformatf("trim %b on line %0d after the search, expected %b",
                            trim, index + 1, code));
        end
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

    // Decisions from code 100000 in the present mode, each taken by the model
    // on whatever code the logic presents.
    task automatic take_decisions(input integer decisions, input logic [1:0] case_gain);
        integer bit_index;
        logic [5:0] kept;
        logic [5:0] trial;
        logic [5:0] expected;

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

    // Discarded line and the first decisions
    task automatic decide(input integer decisions, input logic [1:0] case_gain);
        check_forced_gain("before the discarded line");
        gain = case_gain;
        line(rail_cmp);
        check(trim === 6'b100000,
              $sformatf("trim %b after the discarded line read cmp %b, expected 100000",
                        trim, rail_cmp));
        check(done === 1'b0, $sformatf("done %b after the discarded line", done));
        take_decisions(decisions, case_gain);
    endtask

    task automatic search(input real offset, input real lsb, input real comparator,
                          input logic rail, input logic [1:0] case_gain,
                          input integer expected_code);
        integer index;
        logic [5:0] final_code;

        offset_fc[0] = offset;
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
        hold_lines(4, final_code);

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
        offset_fc[0] = 10.2;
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

        // TWO READ MODES
        // Standard mode keeps the offset of the reset cases and ends at code
        // 27. In low-noise mode -20 fC gives +10 mV at code 100000 and ends at
        // code 40, so neither search passes through the other's code.
        offset_fc[0] = 10.2;
        offset_fc[1] = -20.0;
        lsb_fc = 2.42;
        comparator_mv = 0.0;
        rail_cmp = 1'b0;
        watch_modes = 1'b1;
        check(best_code_of(1'b0) == 27 && best_code_of(1'b1) == 40,
              $sformatf("model codes %0d and %0d, expected 27 and 40",
                        best_code_of(1'b0), best_code_of(1'b1)));

        // POWER-UP IN LOW-NOISE MODE
        case_name = "power-up in low-noise mode";
        set_mode(1'b1);
        reset_pulse(2'b01);
        decide(6, 2'b01);
        check_found(6'd40, "after the low-noise search");
        hold_lines(4, 6'd40);
        set_mode(1'b0);
        check_restart("once standard mode is first selected");
        take_decisions(6, 2'b01);
        check_found(6'd27, "after the standard search");
        set_mode(1'b1);
        check_found(6'd40, "back in low-noise mode");

        // STANDARD, THEN LOW-NOISE
        case_name = "standard, then low-noise";
        set_mode(1'b0);
        reset_pulse(2'b10);
        decide(6, 2'b10);
        check_found(6'd27, "after the standard search");
        set_mode(1'b1);
        check_restart("once low-noise mode is first selected");
        take_decisions(6, 2'b10);
        check_found(6'd40, "after the low-noise search");
        hold_lines(2, 6'd40);

        // BACK TO STANDARD
        case_name = "back to standard after both searches";
        set_mode(1'b0);
        check_found(6'd27, "once standard mode is selected again");
        hold_lines(4, 6'd27);

        // BACK TO LOW-NOISE
        case_name = "back to low-noise after both searches";
        set_mode(1'b1);
        check_found(6'd40, "once low-noise mode is selected again");
        hold_lines(4, 6'd40);
        set_mode(1'b0);
        check_found(6'd27, "in standard mode after lines in low-noise mode");

        // DISCARDED LINE IN THE OTHER MODE
        // The line after reset is discarded in low-noise mode, and the first
        // decision is then taken in standard mode.
        case_name = "discarded line in low-noise mode";
        set_mode(1'b1);
        reset_pulse(2'b11);
        decide(0, 2'b11);
        set_mode(1'b0);
        check_restart("in standard mode after the discarded line");
        take_decisions(6, 2'b11);
        check_found(6'd27, "after the standard search");
        set_mode(1'b1);
        check_restart("once low-noise mode is first selected");
        take_decisions(6, 2'b11);
        check_found(6'd40, "after the low-noise search");

        // MODE CHANGE IN A SEARCH
        // Both searches are left open once, and each must start over from
        // 100000 when its mode returns.
        case_name = "mode change in a search, other mode unsearched";
        set_mode(1'b0);
        reset_pulse(2'b00);
        decide(3, 2'b00);
        set_mode(1'b1);
        check_restart("in low-noise mode after three standard decisions");
        take_decisions(2, 2'b00);
        set_mode(1'b0);
        check_restart("back in standard mode after two low-noise decisions");
        take_decisions(6, 2'b00);
        check_found(6'd27, "after the restarted standard search");
        set_mode(1'b1);
        check_restart("back in low-noise mode after the standard search");
        take_decisions(6, 2'b00);
        check_found(6'd40, "after the restarted low-noise search");

        // Lines in a mode that has its code also drop the open search.
        case_name = "mode change in a search, other mode searched";
        set_mode(1'b1);
        reset_pulse(2'b01);
        decide(6, 2'b01);
        check_found(6'd40, "after the low-noise search");
        set_mode(1'b0);
        check_restart("once standard mode is first selected");
        take_decisions(3, 2'b01);
        set_mode(1'b1);
        check_found(6'd40, "in low-noise mode after three standard decisions");
        hold_lines(2, 6'd40);
        set_mode(1'b0);
        check_restart("back in standard mode after lines in low-noise mode");
        take_decisions(6, 2'b01);
        check_found(6'd27, "after the restarted standard search");
        set_mode(1'b1);
        check_found(6'd40, "back in low-noise mode");
        watch_modes = 1'b0;

        $display("failures = %0d", failures);
        $finish;
    end

endmodule
