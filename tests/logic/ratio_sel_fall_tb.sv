// ----------------------------------------------------------------------------
// ratio_sel_fall_tb.sv   ratio logic through Vin falls and starved output
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module ratio_sel_fall_tb;

    // ------------------------------------------------------------------------
    // Ratio codes and divider thresholds
    // ------------------------------------------------------------------------

    localparam logic [1:0] R23 = 2'b00;
    localparam logic [1:0] R12 = 2'b01;
    localparam logic [1:0] R25 = 2'b10;
    localparam logic [1:0] R13 = 2'b11;

    localparam int PERIOD_NS  = 10;
    localparam int DECISION   = 16;     // clocks a decision
    localparam int OFFSETS    = 64;     // every count offset in four decisions in a row
    localparam int SETTLE_NS  = 3000;
    localparam int RECOVER_NS = 6000;
    localparam int DIP_NS     = 2000;

    function automatic int threshold_mv(input int tap);
        case (tap)
            0:       return 2180;
            1:       return 2210;
            2:       return 2500;
            3:       return 2725;
            4:       return 2755;
            5:       return 3125;
            6:       return 3270;
            default: return 3300;
        endcase
    endfunction

    // upper end of a ratio's band, its rising threshold
    function automatic int band_top_mv(input logic [1:0] code);
        case (code)
            R23:     return 2210;
            R12:     return 2755;
            R25:     return 3300;
            default: return 99999;
        endcase
    endfunction

    // the ratio that the start-up scan of the falling thresholds gives
    function automatic logic [1:0] scan_ratio(input int vin);
        if (vin > 3270) return R13;
        if (vin > 2725) return R25;
        if (vin > 2180) return R12;
        return R23;
    endfunction

    function automatic string ratio_name(input logic [1:0] code);
        case (code)
            R23:     return "2/3";
            R12:     return "1/2";
            R25:     return "2/5";
            default: return "1/3";
        endcase
    endfunction

    // ------------------------------------------------------------------------
    // Logic under test
    // ------------------------------------------------------------------------

    logic        clk    = 1'b0;
    logic        rst_n  = 1'b1;
    logic        vin_hi = 1'b0;
    logic        req    = 1'b0;
    logic [1:0]  ratio;
    logic        half;
    logic        hold;
    logic        boost;
    logic        vclk;
    logic [7:1]  vsel;
    logic [10:0] bits;

    ratio_sel dut (
        .clk    (clk),
        .rst_n  (rst_n),
        .vin_hi (vin_hi),
        .req    (req),
        .ratio  (ratio),
        .half   (half),
        .hold   (hold),
        .boost  (boost),
        .vclk   (vclk),
        .vsel   (vsel),
        .bits   (bits)
    );

    always #(PERIOD_NS / 2) clk = ~clk;

    // ------------------------------------------------------------------------
    // Divider and Vin comparator
    // ------------------------------------------------------------------------
    // The selected tap is the highest select asserted, none for tap 0. The
    // comparator decides on the rising edge of vclk and holds its output
    // until the next one, as the StrongARM's output latch does.

    int vin_mv = 2400;
    int tap;

    always_comb begin
        tap = 0;
        for (int index = 1; index <= 7; index++)
            if (vsel[index]) tap = index;
    end

    always @(posedge vclk)
        vin_hi <= #1 (vin_mv > threshold_mv(tap));

    // ------------------------------------------------------------------------
    // Vout comparator
    // ------------------------------------------------------------------------
    // QUIET never asks, REGULATING asks on every other clock, so no window
    // is starved, and STARVED asks on every clock.

    typedef enum logic [1:0] {QUIET, REGULATING, STARVED} load_t;

    load_t load = QUIET;
    bit    toggle = 1'b0;

    always @(posedge clk) begin
        toggle <= ~toggle;
        case (load)
            QUIET:      req <= #1 1'b0;
            REGULATING: req <= #1 toggle;
            default:    req <= #1 1'b1;
        endcase
    end

    // ------------------------------------------------------------------------
    // Checks and their tallies
    // ------------------------------------------------------------------------

    typedef enum int {
        SCAN, STEADY, FALL_TWO_THIRDS, FALL_ENDS_HALF, DEEP_FALL,
        STARVED_CLIMB, ONE_STEP, BAND, SELECT, CHECKS
    } check_t;

    int failures [CHECKS];
    int trials   [CHECKS];

    function automatic string check_name(input check_t check);
        case (check)
            SCAN:            return "scan";
            STEADY:          return "steady";
            FALL_TWO_THIRDS: return "fall_two_thirds";
            FALL_ENDS_HALF:  return "fall_ends_half";
            DEEP_FALL:       return "deep_fall";
            STARVED_CLIMB:   return "starved_climb";
            ONE_STEP:        return "one_step";
            BAND:            return "band";
            default:         return "select";
        endcase
    endfunction

    string case_name;
    int    case_offset;

    task automatic judge(input check_t check, input bit pass, input string detail);
        trials[check]++;
        if (!pass) begin
            failures[check]++;
            $display("miss  %-16s %s offset %0d: %s", check_name(check), case_name, case_offset, detail);
        end
    endtask

    // ------------------------------------------------------------------------
    // Monitors
    // ------------------------------------------------------------------------
    // Armed once the start-up scan has landed, because the first pattern
    // lands from reset and may cross several ratios at once.

    bit         armed      = 1'b0;
    bit         watch_high = 1'b0;     // 2/3 is wrong above 2.21 V in this case
    bit         high_seen  = 1'b0;
    logic [1:0] last_ratio;
    int         changes;
    string      history;

    always @(ratio) begin
        if (armed) begin
            judge(ONE_STEP, ratio - last_ratio == 2'd1 || last_ratio - ratio == 2'd1,
                  $sformatf("%s to %s", ratio_name(last_ratio), ratio_name(ratio)));
            if (ratio < last_ratio)
                judge(BAND, vin_mv <= band_top_mv(ratio),
                      $sformatf("%s entered at %0d mV", ratio_name(ratio), vin_mv));
            changes++;
            history = {history, ", ", ratio_name(ratio)};
        end
        last_ratio = ratio;
    end

    always @(posedge clk) begin
        if (armed && watch_high && !high_seen && ratio == R23 && vin_mv > 2210) begin
            high_seen <= 1'b1;
            judge(FALL_TWO_THIRDS, 1'b0, $sformatf("2/3 at %0d mV after %s", vin_mv, history));
        end
    end

    // at most one select on the divider when the comparator decides
    always @(posedge vclk)
        if (armed)
            judge(SELECT, (vsel & (vsel - 7'd1)) == 7'd0, $sformatf("selects %b", vsel));

    // ------------------------------------------------------------------------
    // Case steps
    // ------------------------------------------------------------------------

    // Reset at one input, let the scan land and check its ratio.
    task automatic start(input string name, input int offset, input int vin, input load_t start_load);
        armed       = 1'b0;
        watch_high  = 1'b0;
        high_seen   = 1'b0;
        case_name   = name;
        case_offset = offset;
        vin_mv      = vin;
        load        = start_load;
        rst_n       = 1'b0;
        #(4 * PERIOD_NS);
        @(negedge clk) rst_n = 1'b1;
        #(SETTLE_NS);
        judge(SCAN, ratio == scan_ratio(vin) && !hold,
              $sformatf("%s at %0d mV after the scan", ratio_name(ratio), vin));
        changes  = 0;
        history = ratio_name(ratio);
        armed    = 1'b1;
    endtask

    // Wait for the decision instant (vclk falls as the count wraps), then
    // for the offset in clocks.
    task automatic wait_offset(input int offset);
        @(negedge vclk);
        repeat (offset) @(posedge clk);
        #1;
    endtask

    task automatic finish_case(input check_t check, input logic [1:0] expected);
        judge(check, ratio == expected,
              $sformatf("ends in %s, expected %s (%s)", ratio_name(ratio), ratio_name(expected), history));
        armed = 1'b0;
    endtask

    // ------------------------------------------------------------------------
    // Cases
    // ------------------------------------------------------------------------

    // Every tested input, regulating: the scan's ratio holds, and half
    // pulses run only in the upper part of 1/2.
    task automatic steady_inputs();
        int inputs [5];
        inputs[0] = 2000;
        inputs[1] = 2400;
        inputs[2] = 2800;
        inputs[3] = 3000;
        inputs[4] = 3400;
        foreach (inputs[index]) begin
            start($sformatf("steady %0d mV", inputs[index]), 0, inputs[index], REGULATING);
            #(RECOVER_NS);
            judge(STEADY, ratio == scan_ratio(inputs[index]) && changes == 0,
                  $sformatf("%s after %s", ratio_name(ratio), history));
            judge(STEADY, half == (inputs[index] > 2500 && inputs[index] < 2725),
                  $sformatf("half %b in %s", half, ratio_name(ratio)));
            armed = 1'b0;
        end
    endtask

    // 3.0 to 2.4 V with the output starved from the step on.
    task automatic fall_to_half(input int offset);
        start("fall 3000 to 2400 mV", offset, 3000, REGULATING);
        watch_high = 1'b1;
        wait_offset(offset);
        vin_mv = 2400;
        load   = STARVED;
        #(RECOVER_NS);
        if (!high_seen)
            judge(FALL_TWO_THIRDS, 1'b1, "");
        finish_case(FALL_ENDS_HALF, R12);
    endtask

    // 3.4 to 2.0 V, starved: 1/3, 2/5, 1/2, 2/3, one step at a time.
    task automatic fall_to_two_thirds(input int offset);
        start("fall 3400 to 2000 mV", offset, 3400, REGULATING);
        wait_offset(offset);
        vin_mv = 2000;
        load   = STARVED;
        #(RECOVER_NS);
        judge(DEEP_FALL, ratio == R23 && changes == 3, $sformatf("%s", history));
        armed = 1'b0;
    endtask

    // A starved output at a steady input, from a ratio below that input's
    // band: after a rise, or after a dip and return.
    task automatic starved_rise(input int from, input int to, input int offset);
        start($sformatf("starved rise %0d to %0d mV", from, to), offset, from, STARVED);
        wait_offset(offset);
        vin_mv = to;
        #(RECOVER_NS);
        finish_case(STARVED_CLIMB, scan_ratio(to));
    endtask

    task automatic starved_dip(input int level, input int low, input int offset);
        start($sformatf("starved dip %0d to %0d mV and back", level, low), offset, level, REGULATING);
        wait_offset(offset);
        vin_mv = low;
        load   = STARVED;
        #(DIP_NS);
        vin_mv = level;
        #(RECOVER_NS);
        finish_case(STARVED_CLIMB, scan_ratio(level));
    endtask

    // ------------------------------------------------------------------------
    // Run
    // ------------------------------------------------------------------------

    int total;

    initial begin
        foreach (failures[index]) begin
            failures[index] = 0;
            trials[index]   = 0;
        end

        steady_inputs();
        for (int offset = 0; offset < OFFSETS; offset++) begin
            fall_to_half(offset);
            fall_to_two_thirds(offset);
            starved_rise(2400, 3000, offset);
            starved_rise(2000, 3400, offset);
            starved_dip(3000, 2400, offset);
            starved_dip(3400, 2000, offset);
        end

        total = 0;
        for (int index = 0; index < CHECKS; index++) begin
            $display("check %-16s %5d failures in %5d", check_name(check_t'(index)), failures[index], trials[index]);
            total += failures[index];
        end
        $display("failures = %0d", total);
        if (total != 0)
            $fatal(1, "ratio logic missed %0d checks", total);
        $finish;
    end

endmodule
