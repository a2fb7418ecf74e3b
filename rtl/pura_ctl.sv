// ----------------------------------------------------------------------------
// pura_ctl.sv  Automatic range controller of the PURA front end
// ----------------------------------------------------------------------------

module pura_ctl (
    input  logic CLK,
    input  logic EN,
    input  logic AUTO,
    input  logic RANGE,
    input  logic ATT,
    input  logic REL,
    output logic SEL_LO,
    output logic SEL_HI,
    output logic RANGE_ACT,
    output logic RST
);

    localparam int HOLD       = 8192;
    localparam int BLANK      = 4;
    localparam int COUNT_BITS = $clog2(HOLD);

    // ------------------------------------------------ pin gates
    logic clock;
    logic auto_pin;

    pura_ctl_pins pins (.CLK, .AUTO, .EN, .clock, .auto_pin);

    // ------------------------------------------------ reset release
    logic [1:0] enable_sync;
    logic       reset_n;

    always_ff @(posedge clock or negedge EN)
        if (!EN) enable_sync <= '0;
        else     enable_sync <= {enable_sync[0], 1'b1};

    assign reset_n = enable_sync[1];

    // ------------------------------------------------ mode and range pins
    logic [1:0] auto_sync;
    logic [1:0] range_sync;

    always_ff @(posedge clock or negedge reset_n)
        if (!reset_n) begin
            auto_sync  <= '0;
            range_sync <= '0;
        end else begin
            auto_sync  <= {auto_sync[0], auto_pin};
            range_sync <= {range_sync[0], RANGE};
        end

    // ------------------------------------------------ peak captures
    // A comparator pulse sets its capture at once and is cleared by the next
    // clock edge, so a pulse far shorter than a period is never missed. The
    // set is masked while the detector is reset, so a peak of the detector's
    // own transient cannot be stored and act after the reset.
    logic detector_reset;
    logic attack_set, release_set;
    logic attack_capture, release_capture;

    assign attack_set  = ATT & ~detector_reset;
    assign release_set = REL & ~detector_reset;

    always_ff @(posedge clock or posedge attack_set)
        if (attack_set) attack_capture <= 1'b1;
        else            attack_capture <= 1'b0;

    always_ff @(posedge clock or posedge release_set)
        if (release_set) release_capture <= 1'b1;
        else             release_capture <= 1'b0;

    // The attack's synchroniser is one stage deep, so the range moves at the
    // second edge after the peak and inside the three cycles allowed at every
    // phase. Its flop has a whole period (30.5 us) to settle before the range
    // register samples it.
    logic       attack_sync;
    logic [1:0] release_sync;

    always_ff @(posedge clock or negedge reset_n)
        if (!reset_n) begin
            attack_sync  <= 1'b0;
            release_sync <= '0;
        end else begin
            attack_sync  <= attack_capture;
            release_sync <= {release_sync[0], release_capture};
        end

    // ------------------------------------------------ range register and hold count
    // hold_count times the detector's reset after a switch, then the cycles
    // without a release peak in the 6 kOhm range.
    logic                  range_state;
    logic [COUNT_BITS-1:0] hold_count;
    logic                  automatic_mode, counting;
    logic                  attack, restart, hold_end, release_range, manual_step;
    logic                  blank_end, switch_range;

    assign automatic_mode = auto_sync[1];
    assign counting       = automatic_mode & ~range_state & ~detector_reset;
    assign attack         = automatic_mode & range_state & ~detector_reset & attack_sync;
    assign restart        = counting & release_sync[1];
    assign hold_end       = &hold_count;
    assign release_range  = counting & ~restart & hold_end;
    assign manual_step    = ~automatic_mode & (range_sync[1] != range_state);
    assign blank_end      = detector_reset & (hold_count[1:0] == 2'(BLANK - 1));
    assign switch_range   = attack | release_range | manual_step;

    always_ff @(posedge clock or negedge reset_n)
        if (!reset_n) begin
            range_state    <= 1'b0;
            detector_reset <= 1'b1;
            hold_count     <= '0;
        end else begin
            if (!automatic_mode)    range_state <= range_sync[1];
            else if (attack)        range_state <= 1'b0;
            else if (release_range) range_state <= 1'b1;

            if (switch_range)   detector_reset <= 1'b1;
            else if (blank_end) detector_reset <= 1'b0;

            if (switch_range || blank_end || restart) hold_count <= '0;
            else if (detector_reset || counting)      hold_count <= hold_count + 1'b1;
            else                                      hold_count <= '0;
        end

    // ------------------------------------------------ outputs
    // The selects and RANGE_ACT have gates of their own, so the host's pin
    // does not load the range gates' drives.
    logic host_low;

    pura_ctl_select select_range (.EN, .auto_pin, .range_state, .RANGE, .range_high(SEL_HI), .range_low(SEL_LO));
    pura_ctl_select select_host  (.EN, .auto_pin, .range_state, .RANGE, .range_high(RANGE_ACT), .range_low(host_low));

    assign RST = detector_reset;

endmodule

// CLK and AUTO reach the logic only through an AND with EN, so a pin left
// floating in power-down meets a gate whose other input is low, draws no
// current, and the clock tree stops. The module keeps its hierarchy through
// synthesis, so no other gate can take the pins themselves.
(* keep_hierarchy *)
module pura_ctl_pins (
    input  logic CLK,
    input  logic AUTO,
    input  logic EN,
    output logic clock,
    output logic auto_pin
);

    assign clock    = CLK & EN;
    assign auto_pin = AUTO & EN;

endmodule

// No flop lies between the pins and the manual range selects. Both are low
// while EN is low, which opens every range gate and releases OUT.
(* keep_hierarchy *)
module pura_ctl_select (
    input  logic EN,
    input  logic auto_pin,
    input  logic range_state,
    input  logic RANGE,
    output logic range_high,
    output logic range_low
);

    logic range_select;

    assign range_select = auto_pin ? range_state : RANGE;
    assign range_high   = EN & range_select;
    assign range_low    = EN & ~range_select;

endmodule
