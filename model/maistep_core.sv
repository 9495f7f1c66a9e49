// Maistep core model
`timescale 1ps/1fs

module maistep_core (
  input  real  vdd,
  input  real  vss,
  input  logic ref_in,
  output logic clk_out,
  input  logic reg_en,
  input  logic preset_en,
  input  logic pump_en,
  input  logic div_hold,
  input  logic band0,
  input  logic band1,
  input  logic band2,
  input  logic band3,
  input  logic band4,
  input  logic icp0,
  input  logic icp1,
  input  logic icp2,
  input  logic icp3,
  input  logic nsel0,
  input  logic nsel1,
  input  logic nsel2,
  input  logic gate,
  output logic q0,
  output logic q1,
  output logic q2,
  output logic fb
);

  real ibias, isrc, isnk;
  real vctrl, vc1, vring;
  real vctrl_current, vctrl_force, vc1_force;
  logic vctrl_forced;
  logic up, upb, dn, dnb;
  logic ring_out, clk_full, count_clk;

  // bias and pump current
  maistep_bias xbias (vdd, vss, reg_en, ibias);
  maistep_dac xdac (vdd, vss, pump_en, ibias, icp0, icp1, icp2, icp3, isrc, isnk);

  // detector, pump and filter
  maistep_pfd xpfd (vdd, vss, ref_in, fb, up, upb, dn, dnb);
  maistep_pump xpump (vdd, vss, pump_en, up, upb, dn, dnb, isrc, isnk, vctrl, vctrl_current);
  maistep_filter xfilter (vctrl, vc1, vss, vctrl_current, vctrl_forced, vctrl_force, vc1_force);
  maistep_preset xpreset (vdd, vss, preset_en, ibias, vctrl, vc1, vctrl_forced, vctrl_force, vc1_force);

  // ring supply and ring
  maistep_reg xreg (vdd, vss, reg_en, ibias, vctrl, vring);
  maistep_ring xring (vring, vss, vdd, band0, band1, band2, band3, band4, ring_out);

  // output clock
  maistep_restore xrestore_out (vdd, vss, ring_out, clk_full);
  maistep_buffer xbuffer (vdd, vss, clk_full, clk_out);

  // feedback divider and band counter
  maistep_restore xrestore_count (vdd, vss, ring_out, count_clk);
  maistep_divider xdivider (vdd, vss, count_clk, nsel0, nsel1, nsel2, div_hold, fb);
  maistep_ripple xripple (vdd, vss, count_clk, gate, q0, q1, q2);

endmodule
