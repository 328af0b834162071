// ----------------------------------------------------------------------------
// ratio_sel.sv   conversion-ratio selection and switch patterns
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module ratio_sel (
    input  logic        clk16,
    input  logic        rst_n,
    input  logic        vin_hi,
    input  logic        nomiss,
    output logic [1:0]  ratio,
    output logic        half,
    output logic        chg,
    output logic        run,
    output logic [7:1]  vsel,
    output logic [12:1] p1,
    output logic [12:1] p2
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
    // Switch patterns, bit k-1 closes switch Sk
    // ------------------------------------------------------------------------

    localparam logic [12:1] S1  = 12'd1 << 0;
    localparam logic [12:1] S2  = 12'd1 << 1;
    localparam logic [12:1] S3  = 12'd1 << 2;
    localparam logic [12:1] S4  = 12'd1 << 3;
    localparam logic [12:1] S5  = 12'd1 << 4;
    localparam logic [12:1] S6  = 12'd1 << 5;
    localparam logic [12:1] S7  = 12'd1 << 6;
    localparam logic [12:1] S8  = 12'd1 << 7;
    localparam logic [12:1] S9  = 12'd1 << 8;
    localparam logic [12:1] S10 = 12'd1 << 9;
    localparam logic [12:1] S11 = 12'd1 << 10;
    localparam logic [12:1] S12 = 12'd1 << 11;

    localparam logic [12:1] RESET_PATTERN = S3 | S6 | S11;

    function automatic logic [12:1] pattern(input logic [1:0] code, input logic phase2);
        case ({code, phase2})
            {R13, 1'b0}: return S1 | S2 | S5 | S6 | S8 | S9;
            {R13, 1'b1}: return S3 | S4 | S7 | S8 | S9;
            {R12, 1'b0}: return S1 | S2 | S4 | S7 | S8 | S9;
            {R12, 1'b1}: return S3 | S4 | S5 | S6 | S8 | S9;
            {R25, 1'b0}: return S1 | S2 | S5 | S10 | S11;
            {R25, 1'b1}: return S3 | S4 | S7 | S8 | S9;
            {R23, 1'b0}: return S1 | S2 | S4 | S7 | S8 | S9;
            default:     return S4 | S5 | S10 | S11 | S12;
        endcase
    endfunction

    // ------------------------------------------------------------------------
    // State
    // ------------------------------------------------------------------------

    logic        scanning;
    logic [1:0]  target;        // ratio decided, applied after one announced period
    logic        target_half;
    logic [1:0]  applied;
    logic        applied_half;
    logic        announce;
    probe_t      probe;         // comparison set up on the divider this period
    logic        other_slot;    // alternates rising and half in the slots between falling probes
    logic        confirm;       // one rising sample has agreed

    // next probe for a ratio, given the slot pattern
    function automatic probe_t next_probe(input logic [1:0] code, input probe_t last,
                                          input logic slot, input logic want_rising);
        if (want_rising && has_rising(code))
            return RISING;
        if (last != FALLING && has_falling(code))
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
    // Scan, tracking and announced pattern changes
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

        case (probe)
            FALLING: begin
                if (!vin_hi && has_falling(target)) begin
                    decided      = target - 2'd1;
                    decided_half = 1'b1;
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

        if (decided == R23)
            decided_half = 1'b1;
        else if (decided == R13 && decided == target && probe != RISING)
            decided_half = 1'b0;

        // A starved output asks for the falling comparison now, and the step
        // waits for that comparison, so a cold start at high vin stays at 1/3.
        if (decided != target && has_falling(decided))
            decided_probe = FALLING;
        else if (decided != target)
            decided_probe = RISING;
        else if (nomiss && has_falling(decided))
            decided_probe = FALLING;
        else
            decided_probe = next_probe(decided, probe, decided_slot, decided_confirm);
    end

    always_ff @(posedge clk16 or negedge rst_n) begin
        if (!rst_n) begin
            scanning     <= 1'b1;
            target       <= R13;
            target_half  <= 1'b1;
            applied      <= R13;
            applied_half <= 1'b1;
            announce     <= 1'b0;
            probe        <= FALLING;
            other_slot   <= 1'b0;
            confirm      <= 1'b0;
        end else if (scanning) begin
            // falling thresholds from the 1/3 end, no pulses until done
            if (vin_hi || target == R23) begin
                scanning     <= 1'b0;
                applied      <= target;
                applied_half <= 1'b1;
                target_half  <= 1'b1;
                probe        <= next_probe(target, FALLING, 1'b0, 1'b0);
            end else begin
                target  <= target - 2'd1;
                applied <= target - 2'd1;
                probe   <= FALLING;
            end
        end else if (announce) begin
            // the announced change lands now; this period's sample is dropped
            applied      <= target;
            applied_half <= target_half;
            announce     <= 1'b0;
        end else begin
            target      <= decided;
            target_half <= decided_half;
            confirm     <= decided_confirm;
            other_slot  <= decided_slot;
            probe       <= decided_probe;
            announce    <= (decided != applied) || (decided_half != applied_half);
        end
    end

    // ------------------------------------------------------------------------
    // Outputs
    // ------------------------------------------------------------------------

    logic [2:0] tap;

    assign tap   = scanning ? falling_tap(target) : probe_tap(target, probe);
    assign ratio = applied;
    assign half  = applied_half;
    assign chg   = announce;
    assign run   = !scanning;

    always_comb begin
        vsel = '0;
        if (tap != T0)
            vsel[tap] = 1'b1;
    end

    assign p1 = scanning ? RESET_PATTERN : pattern(applied, 1'b0);
    assign p2 = scanning ? RESET_PATTERN : pattern(applied, 1'b1);

endmodule
