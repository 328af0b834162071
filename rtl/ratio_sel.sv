// ----------------------------------------------------------------------------
// ratio_sel.sv   conversion-ratio selection and switch patterns
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module ratio_sel (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        vin_hi,
    input  logic        req,
    output logic [1:0]  ratio,
    output logic        half,
    output logic        hold,
    output logic        boost,
    output logic        vclk,
    output logic [7:1]  vsel,
    output logic [10:0] bits
);

    // ------------------------------------------------------------------------
    // Ratio codes and Vin thresholds
    // ------------------------------------------------------------------------

    localparam logic [1:0] R23 = 2'b00;
    localparam logic [1:0] R12 = 2'b01;
    localparam logic [1:0] R25 = 2'b10;
    localparam logic [1:0] R13 = 2'b11;

    // divider taps: T0 2.180, T1 2.210, T2 2.500, T3 2.725,
    //               T4 2.755, T5 3.125, T6 3.270, T7 3.300 V
    localparam logic [2:0] T0 = 3'd0;
    localparam logic [2:0] T1 = 3'd1;
    localparam logic [2:0] T2 = 3'd2;
    localparam logic [2:0] T3 = 3'd3;
    localparam logic [2:0] T4 = 3'd4;
    localparam logic [2:0] T5 = 3'd5;
    localparam logic [2:0] T6 = 3'd6;
    localparam logic [2:0] T7 = 3'd7;

    typedef enum logic [1:0] {FALLING, RISING, HALF} probe_t;

    function automatic logic [2:0] falling_tap(input logic [1:0] code);
        case (code)
            R12:     return T0;
            R25:     return T3;
            default: return T6;
        endcase
    endfunction

    function automatic logic [2:0] rising_tap(input logic [1:0] code);
        case (code)
            R23:     return T1;
            R12:     return T4;
            default: return T7;
        endcase
    endfunction

    function automatic logic [2:0] half_tap(input logic [1:0] code);
        return (code == R25) ? T5 : T2;
    endfunction

    function automatic logic has_falling(input logic [1:0] code);
        return code != R23;
    endfunction

    function automatic logic has_rising(input logic [1:0] code);
        return code != R13;
    endfunction

    function automatic logic has_half(input logic [1:0] code);
        return (code == R12) || (code == R25);
    endfunction

    // ------------------------------------------------------------------------
    // Switch patterns
    // ------------------------------------------------------------------------
    // One bit pair per driver channel (ch3 S3, ch4 S4, ch5 S5, ch6 S6, ch7 S7,
    // ch8 S8 and S9, ch10 S10 and S11), phase 1 then phase 2, and p2 of ch12
    // last. Channel 1 (S1, S2) is the phase-1 pulse itself. A channel set in
    // both phases stays closed between pulses.
    //
    // Reset grounds the bottom plates of C1 and C2 only. Closing S10 and S11
    // as well would short C3 through S6, so C3 keeps its charge across a
    // reset and its bottom plate follows C2's once S9 closes.

    localparam logic [1:0] OPEN   = 2'b00;
    localparam logic [1:0] PHASE2 = 2'b01;
    localparam logic [1:0] PHASE1 = 2'b10;
    localparam logic [1:0] BOTH   = 2'b11;

    //                                          ch3     ch4     ch5     ch6     ch7     ch8     ch10    ch12
    localparam logic [14:0] RESET_PATTERN = {BOTH,   OPEN,   OPEN,   BOTH,   OPEN,   OPEN,   OPEN,   1'b0};
    localparam logic [14:0] PATTERN_13    = {PHASE2, PHASE2, PHASE1, PHASE1, PHASE2, BOTH,   OPEN,   1'b0};
    localparam logic [14:0] PATTERN_12    = {PHASE2, BOTH,   PHASE2, PHASE2, PHASE1, BOTH,   OPEN,   1'b0};
    localparam logic [14:0] PATTERN_25    = {PHASE2, PHASE2, PHASE1, OPEN,   PHASE2, PHASE2, PHASE1, 1'b0};
    localparam logic [14:0] PATTERN_23    = {OPEN,   BOTH,   PHASE2, OPEN,   PHASE1, PHASE1, PHASE2, 1'b1};

    function automatic logic [14:0] ratio_pattern(input logic [1:0] code);
        case (code)
            R13:     return PATTERN_13;
            R12:     return PATTERN_12;
            R25:     return PATTERN_25;
            default: return PATTERN_23;
        endcase
    endfunction

    // ------------------------------------------------------------------------
    // Clock division
    // ------------------------------------------------------------------------
    // A ripple counter, so only its first stage and the starvation flag run at
    // 100 MHz. The Vin comparator decides at count 14 and the state machine
    // moves when count3 falls (15 to 0), so a new tap has fourteen clocks to
    // settle on the divider's high-impedance node and the decision two to
    // arrive. The ripple order keeps vclk free of glitches.

    logic       count0;
    logic       count1;
    logic       count2;
    logic       count3;
    logic [3:0] count;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) count0 <= 1'b0;
        else        count0 <= ~count0;

    always_ff @(negedge count0 or negedge rst_n)
        if (!rst_n) count1 <= 1'b0;
        else        count1 <= ~count1;

    always_ff @(negedge count1 or negedge rst_n)
        if (!rst_n) count2 <= 1'b0;
        else        count2 <= ~count2;

    always_ff @(negedge count2 or negedge rst_n)
        if (!rst_n) count3 <= 1'b0;
        else        count3 <= ~count3;

    assign count = {count3, count2, count1, count0};

    assign vclk = count3 & count2 & count1;

    // ------------------------------------------------------------------------
    // Starved output
    // ------------------------------------------------------------------------
    // The Vout comparator's latched decision is read at the falling edge, half
    // a clock after it was made. A window of 16 clocks with a request on every
    // one means that the present ratio can no longer hold Vout. A held clock
    // fires no pulse on purpose, so it counts as satisfied.

    logic satisfied;

    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n)
            satisfied <= 1'b1;
        else if (count == 4'd0)
            satisfied <= !req || hold;
        else
            satisfied <= satisfied || !req || hold;
    end

    // ------------------------------------------------------------------------
    // Doubler feed
    // ------------------------------------------------------------------------
    // The doubler builds the gate drive on vdd while Vout has stayed below
    // its threshold for a whole window: from enable to the end of the first
    // window of 16 clocks that holds a clock without a request, and again
    // after a window with a request on every clock. The window reads the
    // request alone, held clocks included; through the start-up scan Vout
    // is low, so every clock requests and the feed stays on vdd.

    logic low_window;

    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n)
            low_window <= 1'b1;
        else if (count == 4'd0)
            low_window <= req;
        else
            low_window <= low_window && req;
    end

    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n)
            boost <= 1'b1;
        else if (count == 4'd0)
            boost <= low_window;
    end

    // ------------------------------------------------------------------------
    // State
    // ------------------------------------------------------------------------

    logic        scanning;
    logic        live;          // pattern shows the applied ratio, not reset
    logic [1:0]  target;
    logic        target_half;
    logic [1:0]  applied;
    logic        want;          // toggles to ask for a change
    logic        done;          // follows want once the change has landed
    probe_t      probe;
    logic        other_slot;    // alternates the probes between falling ones
    logic        confirm;       // one rising sample has agreed
    logic [14:0] pattern;

    // A starved output probes the falling tap on two decisions in three and
    // the rising tap on the third, never the half tap, so a sag can end in a
    // step either way.
    function automatic probe_t next_probe(input logic [1:0] code, input probe_t last,
                                          input logic slot, input logic want_rising,
                                          input logic starved);
        if (want_rising && has_rising(code))
            return RISING;
        if (last != FALLING && has_falling(code))
            return FALLING;
        if (starved && (slot || !has_falling(code)) && has_rising(code))
            return RISING;
        if (starved)
            return FALLING;
        if (slot == 1'b0 && has_rising(code))
            return RISING;
        if (has_half(code))
            return HALF;
        if (has_rising(code))
            return RISING;
        return FALLING;
    endfunction

    function automatic logic [2:0] probe_tap(input logic [1:0] code, input probe_t kind);
        case (kind)
            FALLING: return falling_tap(code);
            RISING:  return rising_tap(code);
            default: return half_tap(code);
        endcase
    endfunction

    // ------------------------------------------------------------------------
    // Tracking decision
    // ------------------------------------------------------------------------

    logic [1:0]  decided;
    logic        decided_half;
    logic        decided_confirm;
    probe_t      decided_probe;
    logic        decided_slot;

    always_comb begin
        decided         = target;
        decided_half    = target_half;
        decided_confirm = 1'b0;
        decided_slot    = other_slot;
        decided_probe   = probe;

        // One step a decision, and toward more headroom only on a falling
        // sample. A ratio whose band lies below Vin puts its bottom plates
        // above the thin-oxide rating, so starvation alone never steps.
        case (probe)
            FALLING: begin
                if (!vin_hi && has_falling(target)) begin
                    decided      = target - 2'd1;
                    decided_half = 1'b1;
                end else if (!satisfied) begin
                    decided_slot = ~other_slot;
                end
            end
            RISING: begin
                if (vin_hi && confirm) begin
                    decided      = target + 2'd1;
                    decided_half = 1'b1;
                end else begin
                    decided_confirm = vin_hi;
                end
                decided_slot = 1'b1;
            end
            default: begin
                decided_half = vin_hi;
                decided_slot = 1'b0;
            end
        endcase

        // 1/3 and 2/3 have no half threshold: they start a stay with half
        // pulses and go on with full ones. Half pulses alone cannot carry
        // 2 mA in 2/3.
        if (decided == target && (decided == R23 || decided == R13))
            decided_half = 1'b0;

        // A starved output needs the larger packet, and while it stays starved
        // the half comparison never comes round again.
        if (decided == target && !satisfied)
            decided_half = 1'b0;

        // After a step the falling tap of the new ratio comes first, so a
        // large fall takes one step on every decision.
        if (decided != target && has_falling(decided))
            decided_probe = FALLING;
        else if (decided != target)
            decided_probe = RISING;
        else
            decided_probe = next_probe(decided, probe, decided_slot, decided_confirm, !satisfied);
    end

    // ------------------------------------------------------------------------
    // Sequencer
    // ------------------------------------------------------------------------
    // A change of pattern raises hold when count3 falls and lands eight
    // clocks later, when count3 rises, where hold falls again. A change of
    // pulse width alone needs no hold, because the driver reads half only to
    // end a pulse, and lands at once.
    // The driver samples hold before it falls, so no pulse is under way when
    // a switch changes, and the next pulse starts with phase 2. Every register
    // of the state machine and the pattern runs at clk/16.

    always_ff @(negedge count3 or negedge rst_n) begin
        if (!rst_n) begin
            scanning    <= 1'b1;
            want        <= 1'b0;
            target      <= R13;
            target_half <= 1'b1;
            probe       <= FALLING;
            other_slot  <= 1'b0;
            confirm     <= 1'b0;
        end else if (want == done) begin
            if (scanning) begin
                // falling thresholds from the 1/3 end
                if (vin_hi || target == R23) begin
                    scanning    <= 1'b0;
                    want        <= ~want;
                    target_half <= 1'b1;
                    probe       <= next_probe(target, FALLING, 1'b0, 1'b0, 1'b0);
                end else begin
                    target <= target - 2'd1;
                    probe  <= FALLING;
                end
            end else begin
                target      <= decided;
                target_half <= decided_half;
                confirm     <= decided_confirm;
                other_slot  <= decided_slot;
                probe       <= decided_probe;
                if (decided != applied)
                    want <= ~want;
            end
        end
    end

    always_ff @(posedge count3 or negedge rst_n) begin
        if (!rst_n) begin
            done         <= 1'b0;
            live         <= 1'b0;
            applied      <= R13;
        end else if (want != done) begin
            done         <= want;
            live         <= 1'b1;
            applied      <= target;
        end
    end

    assign hold = !live || want != done;

    // ------------------------------------------------------------------------
    // Outputs
    // ------------------------------------------------------------------------

    logic [2:0] tap;

    assign tap     = scanning ? falling_tap(target) : probe_tap(target, probe);
    assign ratio   = applied;
    assign half    = target_half;
    assign pattern = live ? ratio_pattern(applied) : RESET_PATTERN;

    // Channel bits that are equal in every pattern leave on one output:
    // p1_4 = p1_7 = p2_5, p1_5 = p2_7 and p2_10 = p2_12.
    assign bits = {pattern[14:11], pattern[10], pattern[8:7], pattern[4:2], pattern[1]};

    always_comb begin
        vsel = '0;
        if (tap != T0)
            vsel[tap] = 1'b1;
    end


endmodule
