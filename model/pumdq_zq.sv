// ZQ pad (10 legs against the off-chip resistor to VDDQ) and the clocked ZQ comparator
module pumdq_zq (
    input  logic       zq_clk,
    input  logic [6:0] zq_code,
    input  logic       zq_swap,
    output logic       zq_cmp
);
  import pumdq_model_pkg::*;

  real pad_v;
  int compares = 0;

  initial zq_cmp = 0;

  always @(posedge zq_clk) begin
    if (params_ready) begin
      real legs, offset;
      legs = params.leg_ohm[zq_code] / 10.0;
      offset = params.zq_offset + zq_offset_extra;
      pad_v = params.vddq * legs / (legs + rzq_ohm);
      // The swap exchanges the inputs ahead of the preamp, so the offset stays on the
      // preamp's first input and changes sign against the pad.
      zq_cmp <= zq_swap ? (params.vref_zq - pad_v + offset > 0) : (pad_v - params.vref_zq + offset > 0);
      compares++;
    end
  end
endmodule
