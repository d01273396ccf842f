// Sub-ADC decoder: comparator decisions to DAC half-unit lines
//
// Half unit i of the MDAC follows comparator i: it goes to refp when the
// comparator decided high and to refn otherwise. No line moves until every
// comparator is ready, or until the timeout (the p2 edge through the stage's
// fixed delay) has passed, so the loop never runs on a partial code. A
// comparator still undecided at the timeout reads low for the rest of p2.
module subadc_decoder (
    input  logic       rst_n,
    input  logic       p2,
    input  logic       late,
    input  logic [5:0] t,
    input  logic [5:0] ready_in,
    output logic [5:0] up,
    output logic [5:0] dn,
    output logic [5:0] decided,
    output logic       ready
);

    logic [5:0] missed;

    // A comparator that decides after the timeout must not move its line a
    // second time, so this latch closes on late and holds the comparators
    // that were not ready by then. It stays closed through p1: late falls
    // with p2, on the clock edge that registers the code, and a latch open
    // again at that edge would let a late decision into the register.
    always_latch begin
        if (!rst_n) missed = '0;
        else if (p2 && !late) missed = ~ready_in;
    end

    assign decided = t & ready_in & ~missed;
    assign ready = p2 & ((&ready_in) | late);
    assign up = {6{ready}} & decided;
    assign dn = {6{ready}} & ~decided;

endmodule
