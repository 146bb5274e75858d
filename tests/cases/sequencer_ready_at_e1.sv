// Wrong on purpose: the wake skips E2, so READY, the enables and the clamps
// return at E1 together with the main header.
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

    localparam logic [1:0] ASLEEP = 2'd0, AWAKE = 2'd1, ENTERING = 2'd2, CLAMPED = 2'd3;

    logic [1:0] phase;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) phase <= ASLEEP;
        else
            case (phase)
                AWAKE:    if (pd) phase <= ENTERING;
                ENTERING: phase <= pd ? CLAMPED : AWAKE;
                CLAMPED:  phase <= pd ? ASLEEP : AWAKE;
                default:  if (!pd) phase <= AWAKE;
            endcase

    assign ready = phase == AWAKE;
    assign wl_en = phase == AWAKE || phase == ENTERING;
    assign clamp = !wl_en;
    assign iso = phase == ASLEEP;
    assign main_on = phase != ASLEEP;
    assign weak_on = main_on || !pd;
    assign discharge = !main_on && pd;

endmodule
