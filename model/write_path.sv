// Write path of one DQ: serialiser phases, driver, channel and DRAM termination.
package write_path;
  import parameter_file::*;

  // SERIALISER
  // Even bits leave on the rising ck800 edge and odd bits on the falling one; each phase and
  // direction has its own delay from the clock edge to the pad.
  class serialiser;
    real ui;
    real delay_rise[2];
    real delay_fall[2];

    function new(block driver_file, real unit_interval);
      ui = unit_interval;
      delay_rise[0] = 1e-12 * driver_file.value("delay_rise_even_ps");
      delay_fall[0] = 1e-12 * driver_file.value("delay_fall_even_ps");
      delay_rise[1] = 1e-12 * driver_file.value("delay_rise_odd_ps");
      delay_fall[1] = 1e-12 * driver_file.value("delay_fall_odd_ps");
    endfunction

    function real edge_time(int index, bit rising);
      return index * ui + (rising ? delay_rise[index % 2] : delay_fall[index % 2]);
    endfunction
  endclass

  // DRIVER
  // 20-80 % edges at the pad are taken as linear edges of 0-100 % over 1/0.6 of that time.
  class driver;
    real pull_up_ohm, pull_down_ohm;
    real rise_time, fall_time;

    function new(block driver_file);
      pull_up_ohm = driver_file.value("pu_ohm");
      pull_down_ohm = driver_file.value("pd_ohm");
      rise_time = 1e-12 * driver_file.value("rise_ps") / 0.6;
      fall_time = 1e-12 * driver_file.value("fall_ps") / 0.6;
    endfunction
  endclass

  // DRAM TERMINATION
  // POD: the DRAM terminates to VDDQ, so a one sits at VDDQ and a zero on the divider of the
  // pull-down and the channel's dc resistance against the termination.
  class dram_termination;
    real vddq, term_ohm, line_ohm;

    function new(block driver_file, block channel_file);
      vddq = driver_file.value("vddq_v");
      term_ohm = channel_file.value("term_ohm");
      line_ohm = channel_file.value("dc_ohm");
    endfunction

    function real high_level();
      return vddq;
    endfunction

    function real low_level(real pull_down_ohm);
      return vddq * (pull_down_ohm + line_ohm) / (pull_down_ohm + line_ohm + term_ohm);
    endfunction
  endclass

  // CHANNEL
  // The pulse response from ngspice is one UI of the source through the driver's resistance
  // into the termination. Its step response is the sum of the pulse shifted by whole UIs, and a
  // driver edge of time T is the step response averaged over T about the edge's middle.
  class channel;
    real step, ui, origin;
    real shape[$];       // step response over the deck's swing, 0 to about 1
    real rise_shape[$];
    real fall_shape[$];

    function new(block channel_file, real unit_interval, real rise_time, real fall_time);
      real pulse[$];
      real swing;
      int shift;
      step = channel_file.value("step_s");
      ui = unit_interval;
      origin = channel_file.value("start_s") + channel_file.value("edge_s") / 2;
      swing = channel_file.value("high_v") - channel_file.value("low_v");
      channel_file.rows("pulse", pulse);
      shift = $rtoi(ui / step + 0.5);
      if (shift * step - ui > 1e-3 * step || ui - shift * step > 1e-3 * step)
        $fatal(1, "the UI is not a whole number of pulse steps");
      for (int n = 0; n < pulse.size(); n++) begin
        real sum = 0.0;
        for (int m = n; m >= 0; m -= shift) sum += pulse[m];
        shape.push_back(sum / swing);
      end
      averaged(rise_time, rise_shape);
      averaged(fall_time, fall_shape);
    endfunction

    function real sample(const ref real values[$], input real time_from_edge);
      real position = (time_from_edge + origin) / step;
      int index;
      if (position <= 0) return 0.0;
      if (position >= values.size() - 1) return values[values.size() - 1];
      index = $rtoi(position);
      return values[index] + (position - index) * (values[index + 1] - values[index]);
    endfunction

    function void averaged(real ramp, output real values[$]);
      int points = $rtoi(ramp / step) + 1;
      values.delete();
      for (int n = 0; n < shape.size(); n++) begin
        real sum = 0.0;
        for (int k = 0; k < points; k++)
          sum += sample(shape, n * step - origin - ramp * ((k + 0.5) / points - 0.5));
        values.push_back(sum / points);
      end
    endfunction

    function real response(bit rising, real time_from_edge);
      return rising ? sample(rise_shape, time_from_edge) : sample(fall_shape, time_from_edge);
    endfunction
  endclass

  // ONE DQ
  // The far end is the low level plus the swing times the sum of the shifted responses of every
  // edge, with the first bit's level held before it.
  class lane;
    real edge_times[$];
    bit edge_rising[$];
    bit first_level;
    real low, high;
    channel line;

    function new(bit bits[$], serialiser phases, channel path, real low_level, real high_level);
      line = path;
      low = low_level;
      high = high_level;
      first_level = bits[0];
      for (int index = 1; index < bits.size(); index++)
        if (bits[index] != bits[index - 1]) begin
          edge_times.push_back(phases.edge_time(index, bits[index]));
          edge_rising.push_back(bits[index]);
        end
    endfunction

    function real far_end(real now);
      real level = first_level;
      foreach (edge_times[j])
        if (now > edge_times[j] - line.origin)
          level += edge_rising[j] ? line.response(1, now - edge_times[j]) : -line.response(0, now - edge_times[j]);
      return low + (high - low) * level;
    endfunction
  endclass

endpackage
