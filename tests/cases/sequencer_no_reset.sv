// Wrong on purpose: the table is followed, but rst_n is ignored, so the
// state stays unknown until a clock edge.
module wake_sequencer (
    input  logic clk,
    input  logic pd,
    input  logic rst_n,
    output logic ready,
    output logic wl_en,
    output logic clamp,
    output logic iso,
    output logic weak_on,
    output logic main_on,
    output logic discharge
);

    localparam logic [2:0] ASLEEP = 3'd0, AWAKE = 3'd1, ENTERING = 3'd2, CLAMPED = 3'd3, WAKING = 3'd4;

    logic [2:0] phase;

    always_ff @(posedge clk)
        case (phase)
            AWAKE:    if (pd) phase <= ENTERING;
            ENTERING: phase <= pd ? CLAMPED : AWAKE;
            CLAMPED:  phase <= pd ? ASLEEP : AWAKE;
            WAKING:   phase <= AWAKE;
            default:  if (!pd) phase <= WAKING;
        endcase

    assign ready = phase == AWAKE;
    assign wl_en = phase == AWAKE || phase == ENTERING;
    assign clamp = !wl_en;
    assign iso = phase == ASLEEP || phase == WAKING;
    assign main_on = phase != ASLEEP;
    assign weak_on = main_on || !pd;
    assign discharge = !main_on && pd;

endmodule
