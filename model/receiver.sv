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

  // block figures
  real match_gain;
  real detector_step_40, detector_step_50, detector_pole_hz, inject_step;
  real amplifier1_gain, amplifier1_highpass_hz, amplifier1_lowpass_hz, amplifier1_restore_v;
  real amplifier2_gain, amplifier2_highpass_hz, amplifier2_lowpass_hz, amplifier2_restore_v;
  real idle_v, trip_rising_v, trip_falling_v, delay_rising_s, delay_falling_s;
  real noise_rms_v, noise_density_v, ready_delay_s;

  // derived once
  real gate_40, square_law, detector_decay;
  real lowpass1_decay, lowpass2_decay, highpass1_rate, highpass2_rate;
  real noise_decay, noise_drive;

  // chain state
  real detector, stage1_charge, stage1, stage2_charge, stage2, noise;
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
    noise = 0.0;
    decision = 1'b0;
    comparator_in = 0.0;
    $display("receiver_model: real-number model of the receiver, parameters %0s", PARAMETERS);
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
        "detector_step_40":       detector_step_40 = value;
        "detector_step_50":       detector_step_50 = value;
        "detector_pole_hz":       detector_pole_hz = value;
        "inject_step":            inject_step = value;
        "amplifier1_gain":        amplifier1_gain = value;
        "amplifier1_highpass_hz": amplifier1_highpass_hz = value;
        "amplifier1_lowpass_hz":  amplifier1_lowpass_hz = value;
        "amplifier1_restore_v":   amplifier1_restore_v = value;
        "amplifier2_gain":        amplifier2_gain = value;
        "amplifier2_highpass_hz": amplifier2_highpass_hz = value;
        "amplifier2_lowpass_hz":  amplifier2_lowpass_hz = value;
        "amplifier2_restore_v":   amplifier2_restore_v = value;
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
    if (found != 21) $fatal(1, "receiver_model: %0s gives %0d of the 21 parameters", PARAMETERS, found);
  endtask

  // first character of a name that $sscanf has right-justified in a vector
  function automatic [7:0] leading(input reg [8*64-1:0] name);
    for (int i = 63; i >= 0; i--) if (name[8*i+:8] != 0) return name[8*i+:8];
    return 0;
  endfunction

  function automatic real decay(input real corner_hz);
    return $exp(-2.0 * PI * corner_hz * STEP_NS * 1e-9);
  endfunction

  task automatic derive();
    if (detector_step_40 <= 0.0 || detector_step_50 <= 0.0 || detector_step_40 <= detector_step_50)
      $fatal(1, "receiver_model: detector steps %g at -40 dBm and %g at -50 dBm", detector_step_40,
             detector_step_50);
    if (trip_rising_v <= trip_falling_v)
      $fatal(1, "receiver_model: rising trip %g is not above the falling trip %g", trip_rising_v,
             trip_falling_v);

    // square law, its exponent taken from the two powers 10 dB apart
    gate_40 = match_gain * $sqrt(2.0 * PORT_OHM * 1e-7);
    square_law = $ln(detector_step_40 / detector_step_50) / $ln($sqrt(10.0));
    detector_decay = decay(detector_pole_hz);

    // stages: q relaxes at (va / tau) (1 - exp(-y / va)), tau = 1 / (2 pi f_highpass)
    lowpass1_decay = decay(amplifier1_lowpass_hz);
    lowpass2_decay = decay(amplifier2_lowpass_hz);
    highpass1_rate = 2.0 * PI * amplifier1_highpass_hz * STEP_NS * 1e-9;
    highpass2_rate = 2.0 * PI * amplifier2_highpass_hz * STEP_NS * 1e-9;

    // first-order band of the same density and rms: rms^2 = density^2 (pi / 2) f_c
    noise_decay = decay(2.0 * noise_rms_v ** 2 / (PI * noise_density_v ** 2));
    noise_drive = noise_rms_v * $sqrt(1.0 - noise_decay ** 2);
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
    // detector: square law of the gate amplitude behind the match, and the injected step
    drive = 0.0;
    if (rf_on) begin
      power_w = 1e-3 * 10.0 ** (rf_dbm / 10.0);
      drive = detector_step_40 * (match_gain * $sqrt(2.0 * PORT_OHM * power_w) / gate_40) ** square_law;
    end
    if (test_en && inject) drive = drive + inject_step;
    detector = drive + (detector - drive) * detector_decay;

    // two capacitive-feedback stages, held at rest until ready
    if (!ready) begin
      stage1_charge = amplifier1_gain * detector;
      stage1 = 0.0;
      stage2_charge = amplifier2_gain * stage1;
      stage2 = 0.0;
    end else begin
      stage1_charge = stage1_charge + restore(stage1, amplifier1_restore_v, highpass1_rate);
      stage1 = amplifier1_gain * detector - stage1_charge
          + (stage1 - amplifier1_gain * detector + stage1_charge) * lowpass1_decay;
      stage2_charge = stage2_charge + restore(stage2, amplifier2_restore_v, highpass2_rate);
      stage2 = amplifier2_gain * stage1 - stage2_charge
          + (stage2 - amplifier2_gain * stage1 + stage2_charge) * lowpass2_decay;
    end

    // noise at the comparator input, a first-order band from the .noise density
    if (NOISE) noise = noise * noise_decay + noise_drive * gaussian();
    comparator_in = stage2 + noise;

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
