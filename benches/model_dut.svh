// pins of the sampler model and its instance, shared by the model's benches
logic clk = 1'b0;
logic pd = 1'b1;
logic park = 1'b0;
logic tcon = 1'b0;
real  inp, inn, outp, outn, atbp, atbn;

rhs_sampler_model dut (
    .clk (clk),
    .pd  (pd),
    .park(park),
    .tcon(tcon),
    .inp (inp),
    .inn (inn),
    .outp(outp),
    .outn(outn),
    .atbp(atbp),
    .atbn(atbn)
);
