// Wrong on purpose: the discharge port is missing, so the benches cannot be built.
module wake_sequencer (
    input  logic clk,
    input  logic pd,
    input  logic rst_n,
    output logic ready,
    output logic wl_en,
    output logic clamp,
    output logic iso,
    output logic weak_on,
    output logic main_on
);

    assign {ready, wl_en, clamp, iso, weak_on, main_on} = 6'b001100;

endmodule
