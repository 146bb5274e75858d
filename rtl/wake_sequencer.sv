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

    // The state is held in the output flops themselves, so no output can
    // glitch on a state change. Every flop resets to zero, the sleep state.
    logic ready_q, wl_en_q, connect_q, awake_q;
    logic ready_d, wl_en_d, connect_d, awake_d;

    localparam logic [3:0] ACTIVE  = 4'b1111;
    localparam logic [3:0] DRAIN   = 4'b0111;
    localparam logic [3:0] CLAMPED = 4'b0011;
    localparam logic [3:0] SLEEP   = 4'b0000;
    localparam logic [3:0] WAKE    = 4'b0001;

    logic [3:0] state, next;

    assign state = {ready_q, wl_en_q, connect_q, awake_q};

    // next state
    always_comb begin
        case (state)
            ACTIVE:  next = pd ? DRAIN : ACTIVE;
            DRAIN:   next = pd ? CLAMPED : ACTIVE;
            CLAMPED: next = pd ? SLEEP : ACTIVE;
            SLEEP:   next = pd ? SLEEP : WAKE;
            WAKE:    next = ACTIVE;
            default: next = SLEEP;
        endcase
    end

    assign {ready_d, wl_en_d, connect_d, awake_d} = next;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            ready_q   <= 1'b0;
            wl_en_q   <= 1'b0;
            connect_q <= 1'b0;
            awake_q   <= 1'b0;
        end else begin
            ready_q   <= ready_d;
            wl_en_q   <= wl_en_d;
            connect_q <= connect_d;
            awake_q   <= awake_d;
        end
    end

    assign ready   = ready_q;
    assign wl_en   = wl_en_q;
    assign clamp   = ~wl_en_q;
    assign iso     = ~connect_q;
    assign main_on = awake_q;

    // header and discharge gates
    // These are kit cells so that synthesis keeps the break-before-make
    // order. Asleep, pd drives them without a clock: the discharge needs
    // pd high and both headers off, and the weak header needs pd low and
    // the discharge off. Awake, both headers are on whatever pd does.
    logic pd_n, weak_request;

    (* keep *) sg13g2_inv_1  u_pd_inv (.Y(pd_n), .A(pd));
    (* keep *) sg13g2_nor3_1 u_discharge (.Y(discharge), .A(pd_n), .B(weak_on), .C(main_on));
    (* keep *) sg13g2_nor2_1 u_weak_request (.Y(weak_request), .A(pd), .B(discharge));
    (* keep *) sg13g2_or2_1  u_weak (.X(weak_on), .A(awake_q), .B(weak_request));

endmodule
