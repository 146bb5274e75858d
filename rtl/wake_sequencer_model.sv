module wake_sequencer_model (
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

    typedef enum logic [2:0] {ASLEEP, WAKING, AWAKE, ENTERING, CLAMPED} phase_t;

    phase_t phase;

    // table edges
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            phase <= ASLEEP;
        else
            case (phase)
                AWAKE:
                    if (pd) phase <= ENTERING;
                ENTERING:
                    if (pd) phase <= CLAMPED;
                    else phase <= AWAKE;
                CLAMPED:
                    if (pd) phase <= ASLEEP;
                    else phase <= AWAKE;
                ASLEEP:
                    if (!pd) phase <= WAKING;
                WAKING:
                    phase <= AWAKE;
                default:
                    phase <= ASLEEP;
            endcase
    end

    // actions
    // Asleep, the headers and the discharge follow pd with no clock. In every
    // other phase both headers stay on whatever pd does.
    always_comb begin
        ready = phase == AWAKE;
        wl_en = phase == AWAKE || phase == ENTERING;
        clamp = !wl_en;
        iso = phase == ASLEEP || phase == WAKING;
        main_on = phase != ASLEEP;
        weak_on = phase != ASLEEP || !pd;
        discharge = phase == ASLEEP && pd;
    end

endmodule
