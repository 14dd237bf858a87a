// Andivo channel model
`include "disciplines.vams"

module andivo(in, out, vss);
  inout in, out, vss;
  electrical in, out, vss;
  electrical csa, cr, lag, sk1, sk2, nsk;

  // charge amplifier
  parameter real cf = 300e-15 from (0:inf);
  parameter real tau_f = 7.0e-6 from (0:inf);
  parameter real vin = 0.55;

  // pole-zero CR stage
  parameter real pz_error = 0.0 from (-1:inf);
  parameter real gain = 1.87 from (0:inf);
  parameter real a = 6.667e6 from (0:inf);

  // Sallen-Key poles at a sqrt(2) with this Q; 0.707 puts them at a(1 +- i)
  parameter real q_sk = 0.7071 from (0:inf);

  // stage bandwidths, lumped as one pole
  parameter real tau_stage = 30e-9 from [0:inf);

  // buffer and output level
  parameter real gain_buffer = 0.95 from (0:inf);
  parameter real compression = 0.0;
  parameter real baseline = 0.8;

  // white noise ahead of the Sallen-Key poles, in V/rtHz
  parameter real noise = 0.0 from [0:inf);

  real tau_z, omega, detector, signal;

  analog begin
    tau_z = tau_f * (1.0 + pz_error);
    omega = a * sqrt(2.0);

    // virtual ground at IN; the detector draws its current out of it
    V(in, vss) <+ vin;
    detector = -I(in, vss);

    // integrator with the Rf decay: Cf dv/dt = i - v/Rf
    I(csa) <+ V(csa) + tau_f * ddt(V(csa)) - tau_f / cf * detector;

    // zero at tau_z, CR pole at 1/a, gain at high frequency
    I(cr) <+ V(cr) + ddt(V(cr)) / a - gain / (a * tau_z) * (V(csa) + tau_z * ddt(V(csa)));

    I(lag) <+ V(lag) + tau_stage * ddt(V(lag)) - V(cr);

    // Sallen-Key low-pass; sk2 is the slope of sk1 over omega
    I(nsk) <+ V(nsk) + white_noise(noise * noise, "shaper");
    I(sk1) <+ ddt(V(sk1)) / omega - V(sk2);
    I(sk2) <+ ddt(V(sk2)) / omega + V(sk2) / q_sk + V(sk1) - V(lag) - V(nsk);

    // follower with a mild square-law compression of the negative pulse
    signal = gain_buffer * V(sk1);
    V(out, vss) <+ baseline - signal + compression * signal * signal;
  end
endmodule
