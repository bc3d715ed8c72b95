`timescale 1ns / 1ps

// Rs in series with Cdl shunted by Rp, between the electrode and ret, driven by the
// channel's Norton source. vc is the voltage on Cdl. While the source holds still,
//   i = (i_norton - g * (v_ret + vc - v_norton)) / (1 + g * Rs) = drive - leak * vc
//   Cdl * dvc/dt = i - vc / Rp = drive - (leak + 1 / Rp) * vc
// so vc relaxes to vc_end with rate b, and both vc and the charge have closed forms.
module dilstim_randles #(
  parameter real Rs = 1e3,
  parameter real Cdl = 100e-9,
  parameter real Rp = 10e6,
  parameter real Step = 100e-9
) (
  input  real i_norton,
  input  real g_norton,
  input  real v_norton,
  input  real v_ret,
  output real v_elec,
  output real i_elec,
  output real q
);

  // state at the last update, and the source held since then
  real vc = 0.0;
  real charge = 0.0;
  real updated = 0.0;
  real drive = 0.0;
  real leak = 0.0;
  real ret = 0.0;
  real b = 1.0 / (Rp * Cdl);
  real vc_end = 0.0;

  function automatic real now();
    return $realtime / 1s;
  endfunction

  // (1 - exp(-x)) / x, from its series where the difference would cancel
  function automatic real relax(input real x);
    return x < 1e-4 ? 1.0 - x / 2.0 + x * x / 6.0 : (1.0 - $exp(-x)) / x;
  endfunction

  // capacitor voltage, current and charge h seconds after the last update
  function automatic real vc_after(input real h);
    return vc_end + (vc - vc_end) * $exp(-b * h);
  endfunction

  function automatic real charge_after(input real h);
    return charge + drive * h - leak * (vc_end * h + (vc - vc_end) * h * relax(b * h));
  endfunction

  // exact values at the present time, whatever the order of events in this time step
  function automatic real charge_now();
    return charge_after(now() - updated);
  endfunction

  function automatic real vc_now();
    return vc_after(now() - updated);
  endfunction

  function automatic real current_now();
    return drive - leak * vc_after(now() - updated);
  endfunction

  // electrode against ret, apart so that a residue far below ret's last digit still shows
  function automatic real across_now();
    return vc_now() + Rs * current_now();
  endfunction

  function automatic real voltage_now();
    return ret + across_now();
  endfunction

  // integrate the interval that ends now, then take the new source
  task automatic update();
    real h;
    h = now() - updated;
    charge = charge_after(h);
    vc = vc_after(h);
    updated = now();

    drive = (i_norton - g_norton * (v_ret - v_norton)) / (1.0 + g_norton * Rs);
    leak = g_norton / (1.0 + g_norton * Rs);
    ret = v_ret;
    b = (leak + 1.0 / Rp) / Cdl;
    vc_end = drive / (leak + 1.0 / Rp);

    i_elec = drive - leak * vc;
    v_elec = ret + vc + Rs * i_elec;
    q = charge;
  endtask

  always @(i_norton, g_norton, v_norton, v_ret) update();

  initial begin
    update();
    forever #(Step * 1s) update();
  end

endmodule
