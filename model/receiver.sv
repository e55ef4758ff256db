`timescale 1ns / 1ps

// Real-number model of the Trewur receiver. Its figures come from the block benches at one corner,
// read from PARAMETERS, and every voltage is a deviation from rest in the direction of an rf step.
module receiver_model #(
    parameter PARAMETERS = "model/parameters_tt.txt",
    parameter int    SEED       = 1,
    parameter bit    NOISE      = 1,
    parameter real   STEP_NS    = 2.0
) (
    input  real  rf_dbm,
    input  logic rf_on,
    input  logic power_on,
    input  logic test_en,
    input  logic inject,
    output logic dout = 1'b0,
    output logic ready = 1'b0,
    output real  comparator_in
);

  localparam real PI = 3.14159265358979;
  localparam real PORT_OHM = 50.0;

  // model/parameters.py reads noise_density_v at this frequency
  localparam real NOISE_DENSITY_HZ = 300e3;
  localparam int  PARAMETER_COUNT = 23;

  // block figures
  real match_gain, detector_coefficient, detector_exponent, detector_pole_hz, inject_step;
  real amplifier1_gain, amplifier1_highpass_hz, amplifier1_lowpass_hz, amplifier1_restore_v, amplifier1_limit_v;
  real amplifier2_gain, amplifier2_highpass_hz, amplifier2_lowpass_hz, amplifier2_restore_v, amplifier2_limit_v;
  real idle_v, trip_rising_v, trip_falling_v, delay_rising_s, delay_falling_s;
  real noise_rms_v, noise_density_v, ready_delay_s;

  // derived once
  real detector_decay;
  real lowpass1_decay, lowpass2_decay, highpass1_rate, highpass2_rate;
  real noise_drive;

  // chain state
  real detector, stage1_charge, stage1, stage2_charge, stage2;
  logic decision;
  int seed;

  initial begin
    read_parameters();
    derive();
    seed = SEED;
    detector = 0.0;
    stage1_charge = 0.0;
    stage1 = 0.0;
    stage2_charge = 0.0;
    stage2 = 0.0;
    decision = 1'b0;
    comparator_in = 0.0;
    $display("receiver_model: real-number model of the receiver, parameters %0s", PARAMETERS);
    if (NOISE)
      $display("receiver_model: noise %.3g uV/rtHz at the comparator at %.0f kHz, %.3g mV rms from 10 kHz to 2 MHz",
               noise_density_v * 1e6, NOISE_DENSITY_HZ * 1e-3, noise_rms_v * 1e3);
  end

  task automatic read_parameters();
    int fd, fields, found;
    reg [8*256-1:0] line;
    reg [8*64-1:0] name;
    real value;

    found = 0;
    fd = $fopen(PARAMETERS, "r");
    if (fd == 0) $fatal(1, "receiver_model: cannot open %0s", PARAMETERS);
    while ($fgets(line, fd)) begin
      name = 0;
      fields = $sscanf(line, "%s %f", name, value);
      if (fields <= 0 || leading(name) == "#") continue;
      if (fields != 2) $fatal(1, "receiver_model: unreadable line in %0s: %0s", PARAMETERS, line);
      found++;
      case (name)
        "match_gain":             match_gain = value;
        "detector_coefficient":   detector_coefficient = value;
        "detector_exponent":      detector_exponent = value;
        "detector_pole_hz":       detector_pole_hz = value;
        "inject_step":            inject_step = value;
        "amplifier1_gain":        amplifier1_gain = value;
        "amplifier1_highpass_hz": amplifier1_highpass_hz = value;
        "amplifier1_lowpass_hz":  amplifier1_lowpass_hz = value;
        "amplifier1_restore_v":   amplifier1_restore_v = value;
        "amplifier1_limit_v":     amplifier1_limit_v = value;
        "amplifier2_gain":        amplifier2_gain = value;
        "amplifier2_highpass_hz": amplifier2_highpass_hz = value;
        "amplifier2_lowpass_hz":  amplifier2_lowpass_hz = value;
        "amplifier2_restore_v":   amplifier2_restore_v = value;
        "amplifier2_limit_v":     amplifier2_limit_v = value;
        "idle_v":                 idle_v = value;
        "trip_rising_v":          trip_rising_v = value;
        "trip_falling_v":         trip_falling_v = value;
        "delay_rising_s":         delay_rising_s = value;
        "delay_falling_s":        delay_falling_s = value;
        "noise_rms_v":            noise_rms_v = value;
        "noise_density_v":        noise_density_v = value;
        "ready_delay_s":          ready_delay_s = value;
        default: begin
          found--;
          $display("receiver_model: %0s is not a parameter of the model, ignored", name);
        end
      endcase
    end
    $fclose(fd);
    if (found != PARAMETER_COUNT)
      $fatal(1, "receiver_model: %0s gives %0d of the %0d parameters", PARAMETERS, found, PARAMETER_COUNT);
  endtask

  // first character of a name that $sscanf has right-justified in a vector
  function automatic [7:0] leading(input reg [8*64-1:0] name);
    for (int i = 63; i >= 0; i--) if (name[8*i+:8] != 0) return name[8*i+:8];
    return 0;
  endfunction

  function automatic real decay(input real corner_hz);
    return $exp(-2.0 * PI * corner_hz * STEP_NS * 1e-9);
  endfunction

  // magnitude of a first-order low-pass and high-pass at frequency
  function automatic real lowpass(input real frequency, input real corner_hz);
    return 1.0 / $sqrt(1.0 + (frequency / corner_hz) ** 2);
  endfunction

  function automatic real highpass(input real frequency, input real corner_hz);
    return lowpass(corner_hz, frequency);
  endfunction

  task automatic derive();
    real chain_gain;

    if (match_gain <= 0.0 || detector_coefficient <= 0.0 || detector_exponent <= 0.0)
      $fatal(1, "receiver_model: match gain %g, detector coefficient %g and exponent %g must be positive",
             match_gain, detector_coefficient, detector_exponent);
    if (amplifier1_limit_v <= 0.0 || amplifier2_limit_v <= 0.0)
      $fatal(1, "receiver_model: stage limits %g and %g must be positive", amplifier1_limit_v, amplifier2_limit_v);
    if (trip_rising_v <= trip_falling_v)
      $fatal(1, "receiver_model: rising trip %g is not above the falling trip %g", trip_rising_v,
             trip_falling_v);
    if (noise_density_v <= 0.0) $fatal(1, "receiver_model: noise density %g is not positive", noise_density_v);

    detector_decay = decay(detector_pole_hz);

    // stages: q relaxes at (va / tau) (1 - exp(-y / va)), tau = 1 / (2 pi f_highpass)
    lowpass1_decay = decay(amplifier1_lowpass_hz);
    lowpass2_decay = decay(amplifier2_lowpass_hz);
    highpass1_rate = 2.0 * PI * amplifier1_highpass_hz * STEP_NS * 1e-9;
    highpass2_rate = 2.0 * PI * amplifier2_highpass_hz * STEP_NS * 1e-9;

    // white noise into the detector pole, sized so that the chain gives noise_density_v at
    // NOISE_DENSITY_HZ; one-sided density d from samples of rms d / sqrt(2 dt)
    chain_gain = lowpass(NOISE_DENSITY_HZ, detector_pole_hz)
        * amplifier1_gain * highpass(NOISE_DENSITY_HZ, amplifier1_highpass_hz)
        * lowpass(NOISE_DENSITY_HZ, amplifier1_lowpass_hz)
        * amplifier2_gain * highpass(NOISE_DENSITY_HZ, amplifier2_highpass_hz)
        * lowpass(NOISE_DENSITY_HZ, amplifier2_lowpass_hz);
    noise_drive = noise_density_v / chain_gain / $sqrt(2.0 * STEP_NS * 1e-9);
  endtask

  // the exponential side grows without bound far from rest, so one step never moves the charge by
  // more than the output's own deviation, which is as far as the relaxation itself can go
  function automatic real restore(input real output_v, input real restore_v, input real rate);
    real change;
    if (restore_v == 0.0 || restore_v > 10.0 || restore_v < -10.0) return rate * output_v;
    change = rate * restore_v * (1.0 - $exp(-output_v / restore_v));
    if (output_v > 0.0 && change > output_v) return output_v;
    if (output_v < 0.0 && change < output_v) return output_v;
    return change;
  endfunction

  function automatic real gaussian();
    return $dist_normal(seed, 0, 1000000) * 1e-6;
  endfunction

  // start-up hold
  always @(power_on) begin
    if (!power_on) ready = 1'b0;
  end

  always @(posedge power_on) begin
    #(ready_delay_s * 1e9);
    if (power_on) ready = 1'b1;
  end

  real drive, power_w;

  always #(STEP_NS) begin
    // detector: law of the gate amplitude behind the match, the injected step and the noise
    drive = 0.0;
    if (rf_on) begin
      power_w = 1e-3 * 10.0 ** (rf_dbm / 10.0);
      drive = detector_coefficient * (match_gain * $sqrt(2.0 * PORT_OHM * power_w)) ** detector_exponent;
    end
    if (test_en && inject) drive = drive + inject_step;
    if (NOISE) drive = drive + noise_drive * gaussian();
    detector = drive + (detector - drive) * detector_decay;

    // two capacitive-feedback stages, held at rest until ready, each output limited in the rf direction
    if (!ready) begin
      stage1_charge = amplifier1_gain * detector;
      stage1 = 0.0;
      stage2_charge = amplifier2_gain * stage1;
      stage2 = 0.0;
    end else begin
      stage1_charge = stage1_charge + restore(stage1, amplifier1_restore_v, highpass1_rate);
      stage1 = amplifier1_gain * detector - stage1_charge
          + (stage1 - amplifier1_gain * detector + stage1_charge) * lowpass1_decay;
      if (stage1 > amplifier1_limit_v) stage1 = amplifier1_limit_v;
      stage2_charge = stage2_charge + restore(stage2, amplifier2_restore_v, highpass2_rate);
      stage2 = amplifier2_gain * stage1 - stage2_charge
          + (stage2 - amplifier2_gain * stage1 + stage2_charge) * lowpass2_decay;
      if (stage2 > amplifier2_limit_v) stage2 = amplifier2_limit_v;
    end
    comparator_in = stage2;

    // comparator with hysteresis, each edge after its own delay
    if (ready && !decision && comparator_in > trip_rising_v) begin
      decision = 1'b1;
      dout <= #(delay_rising_s * 1e9) 1'b1;
    end else if (decision && (comparator_in < trip_falling_v || !ready)) begin
      decision = 1'b0;
      dout <= #(delay_falling_s * 1e9) 1'b0;
    end
  end

endmodule
