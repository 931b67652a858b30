package loop_pkg;

  localparam real UI_PS = 625.0;
  localparam real CLK_SER_PS = 5000.0;

  // A parameter set of the loop models, read from a case file.
  class loop_case;
    string name;
    string path;
    string kind;
    string outcome;
    string reference;                // "resistor", "open" or "short"
    real   value [string];
    real   up_ohm [$];
    real   down_ohm [$];
    int    settle_edge [$];          // 0 rising, chop low; 1 rising, chop high; 2 falling, chop low; 3 falling, chop high
    real   settle_mv [$];            // overdrive past the trip point
    real   settle_ns [$];
    int    errors;

    function new(string path);
      this.path = path;
      this.reference = "resistor";
      this.errors = 0;
    endfunction

    function void fail(string reason);
      $display("logic bench: case %s: %s", path, reason);
      errors++;
    endfunction

    function bit finite(real v);
      return v == v && v < 1.0e30 && v > -1.0e30;
    endfunction

    // whitespace-separated words of a line
    function void split(string line, ref string words [$]);
      string word = "";
      words.delete();
      for (int k = 0; k < line.len(); k++) begin
        byte c = line.getc(k);
        if (c == " " || c == "\t" || c == "\n" || c == "\r") begin
          if (word.len() > 0) words.push_back(word);
          word = "";
        end else
          word = {word, string'(c)};
      end
      if (word.len() > 0) words.push_back(word);
    endfunction

    // a decimal number and nothing else, finite
    function bit number(string word, output real v);
      int n;
      v = 0.0;
      if (word.len() == 0) return 1'b0;
      for (int k = 0; k < word.len(); k++) begin
        byte c = word.getc(k);
        if (!((c >= "0" && c <= "9") || c == "." || c == "e" || c == "E" || c == "+" || c == "-"))
          return 1'b0;
      end
      n = $sscanf(word, "%f", v);
      return n == 1 && finite(v);
    endfunction

    // A file of "key value" lines; '#' starts a comment line.
    function void read_lines(string file, bit legs_only);
      int    fd;
      string line;
      string words [$];
      real   v, up, down, code;
      fd = $fopen(file, "r");
      if (fd == 0) begin
        fail($sformatf("cannot open %s", file));
        return;
      end
      while ($fgets(line, fd) > 0) begin
        split(line, words);
        if (words.size() == 0 || words[0].getc(0) == "#")
          continue;
        if (words[0] == "leg") begin
          if (words.size() != 4 || !number(words[1], code) || !number(words[2], up) || !number(words[3], down)) begin
            fail($sformatf("garbled leg line in %s: %s", file, line));
            continue;
          end
          if (int'(code) != up_ohm.size() || code != real'(int'(code))) begin
            fail($sformatf("leg code %g out of order in %s", code, file));
            continue;
          end
          up_ohm.push_back(up);
          down_ohm.push_back(down);
        end else if (words[0] == "settle") begin
          real chop, overdrive, time_ns;
          if (words.size() != 5 || !(words[1] == "rise" || words[1] == "fall") || !number(words[2], chop) ||
              !(chop == 0.0 || chop == 1.0) || !number(words[3], overdrive) || !number(words[4], time_ns)) begin
            fail($sformatf("garbled settle line: %s", line));
            continue;
          end
          settle_edge.push_back((words[1] == "fall" ? 2 : 0) + int'(chop));
          settle_mv.push_back(overdrive);
          settle_ns.push_back(time_ns);
        end else if (legs_only)
          fail($sformatf("unexpected line in table file %s: %s", file, line));
        else if (words.size() != 2)
          fail($sformatf("garbled line: %s", line));
        else if (words[0] == "case") name = words[1];
        else if (words[0] == "kind") kind = words[1];
        else if (words[0] == "expect") outcome = words[1];
        else if (words[0] == "legs" || words[0] == "settling") read_lines(words[1], 1'b1);
        else if (words[0] == "reference" && (words[1] == "open" || words[1] == "short")) reference = words[1];
        else begin
          string key = words[0] == "reference" ? "reference_ohm" : words[0];
          if (!number(words[1], v))
            fail($sformatf("garbled value: %s", line));
          else if (value.exists(key))
            fail($sformatf("%s given twice", key));
          else
            value[key] = v;
        end
      end
      $fclose(fd);
    endfunction

    function void need(string key, real low, real high);
      if (!value.exists(key))
        fail($sformatf("%s is missing", key));
      else if (value[key] < low || value[key] > high)
        fail($sformatf("%s = %g is outside %g to %g", key, value[key], low, high));
    endfunction

    function real get(string key);
      return value.exists(key) ? value[key] : 0.0;
    endfunction

    function void need_zq();
      need("vddq_v", 1.0, 1.4);
      need("offset_mv", -30.0, 30.0);
      need("offset_chopped_mv", -30.0, 30.0);
      if (value.exists("inner_pu_code")) need("inner_pu_code", 0.0, 127.0);
      if (reference == "resistor") need("reference_ohm", 10.0, 100000.0);
      for (int transition = 0; transition < 4; transition++) begin
        real last_mv = 0.0;
        int  points = 0;
        foreach (settle_edge[k])
          if (settle_edge[k] == transition) begin
            if (settle_mv[k] <= last_mv || settle_mv[k] > 100.0)
              fail($sformatf("settle overdrive %g mV out of order or implausible", settle_mv[k]));
            if (settle_ns[k] < 0.1 || settle_ns[k] > 100000.0)
              fail($sformatf("settle time %g ns is implausible", settle_ns[k]));
            last_mv = settle_mv[k];
            points++;
          end
        if (points < 2)
          fail($sformatf("%0d settle points for transition %0d (rising with chop low and high, then falling), not two or more",
                         points, transition));
      end
      if (up_ohm.size() != 64 && up_ohm.size() != 128)
        fail($sformatf("leg table has %0d codes, not 64 or 128", up_ohm.size()));
      foreach (up_ohm[k]) begin
        if (up_ohm[k] < 20.0 || up_ohm[k] > 5000.0 || down_ohm[k] < 20.0 || down_ohm[k] > 5000.0)
          fail($sformatf("leg code %0d: %g and %g ohm are implausible", k, up_ohm[k], down_ohm[k]));
        if (k > 0 && (up_ohm[k] >= up_ohm[k - 1] || down_ohm[k] >= down_ohm[k - 1]))
          fail($sformatf("leg code %0d is not stronger than code %0d", k, k - 1));
      end
    endfunction

    function void need_read();
      need("vddq_v", 1.0, 1.4);
      need("latency", 2.0, 15.0);
      need("flight_ps", 0.0, 10000.0);
      need("preamble_ui", 2.0, 8.0);
      need("preamble_toggle_ui", 0.0, 8.0);
      need("postamble_ui", 1.0, 4.0);
      need("round_trip_ps", 0.0, 2000.0);
      need("insertion_ps", 50.0, 2000.0);
      need("fine_step_ps", 1.0, 30.0);
      need("coarse_ps", 0.0, 1000.0);
      need("eye_left_ps", 0.0, 2000.0);
      need("eye_right_ps", get("eye_left_ps") + 50.0, get("eye_left_ps") + UI_PS);
      need("eye_centre_mv", 500.0, 1200.0);
      need("eye_height_mv", 20.0, 600.0);
      need("vref_settle_ns", 10.0, 200000.0);
      if (value.exists("trainings")) need("trainings", 1.0, 3.0);
    endfunction

    // Every key of the kind present, finite and plausible; anything else stops the bench.
    function bit load();
      string known [$];
      read_lines(path, 1'b0);
      if (name == "") fail("case name is missing");
      case (kind)
        "zq": begin
          known = '{"vddq_v", "offset_mv", "offset_chopped_mv", "reference_ohm", "inner_pu_code"};
          need_zq();
          if (outcome != "calibrate" && outcome != "timeout") fail("expect must be calibrate or timeout");
        end
        "read", "gate", "prbs", "train": begin
          known = '{"vddq_v", "latency", "flight_ps", "preamble_ui", "preamble_toggle_ui", "postamble_ui",
                    "round_trip_ps", "insertion_ps", "fine_step_ps", "coarse_ps", "eye_left_ps", "eye_right_ps", "eye_centre_mv",
                    "eye_height_mv", "vref_settle_ns", "trainings"};
          need_read();
          if (kind == "read" && outcome != "closed" && outcome != "clipped")
            fail("expect must be closed or clipped");
          if (kind == "train" && outcome != "")
            fail("a training run has no expected outcome");
        end
        "regs": ;
        default: fail($sformatf("unknown kind '%s'", kind));
      endcase
      foreach (value[key]) begin
        bit found = 1'b0;
        foreach (known[k]) if (known[k] == key) found = 1'b1;
        if (!found) fail($sformatf("unknown key %s", key));
      end
      return errors == 0;
    endfunction

    // ZQ REPLICA

    function real leg(ref real table_ohm [$], input int code);
      // Codes past the end of a six-bit table hold its strongest entry.
      return table_ohm[code < table_ohm.size() ? code : table_ohm.size() - 1];
    endfunction

    function real pad_v(int pu);
      real vddq = value["vddq_v"];
      if (reference == "open") return vddq;
      if (reference == "short") return 0.0;
      return vddq * value["reference_ohm"] / (value["reference_ohm"] + leg(up_ohm, pu));
    endfunction

    // The inner node's pull-up copy runs at inner_pu_code where a case gives one, so that a pull-down search
    // can follow a pull-up code found elsewhere.
    function real inner_v(int pu, int pd);
      int up = value.exists("inner_pu_code") ? int'(value["inner_pu_code"]) : pu;
      return value["vddq_v"] * leg(down_ohm, pd) / (leg(up_ohm, up) + leg(down_ohm, pd));
    endfunction

    // comparator trip point less VDDQ/2, from the cell's operating points in each chop state
    function real trip_v(bit chop);
      return (chop ? value["offset_chopped_mv"] : value["offset_mv"]) / 1000.0;
    endfunction

    // Time for zq_cmp to change after a step that leaves the node overdrive_mv past the trip point, from the
    // cell's step responses. The cell's two integrating stages settle about as 1/sqrt(overdrive), so the
    // table is interpolated in that variable, extrapolated along it below the smallest overdrive, and held
    // at the largest.
    function real settle_time_ns(bit rising, bit chop, real overdrive_mv);
      int  transition = (rising ? 0 : 2) + int'(chop);
      real x = 1.0 / $sqrt(overdrive_mv > 1.0e-6 ? overdrive_mv : 1.0e-6);
      real below_x = 0.0, below_ns = 0.0, above_x = 0.0, above_ns = 0.0;
      bit  have_below = 1'b0, have_above = 1'b0;
      foreach (settle_edge[k])
        if (settle_edge[k] == transition) begin
          real point_x = 1.0 / $sqrt(settle_mv[k]);
          if (point_x <= x && (!have_below || point_x > below_x)) begin
            below_x = point_x;
            below_ns = settle_ns[k];
            have_below = 1'b1;
          end
          if (point_x >= x && (!have_above || point_x < above_x)) begin
            above_x = point_x;
            above_ns = settle_ns[k];
            have_above = 1'b1;
          end
        end
      if (!have_below) return above_ns * x / above_x;
      if (!have_above || above_x == below_x) return below_ns;
      return below_ns + (above_ns - below_ns) * (x - below_x) / (above_x - below_x);
    endfunction

    // first code after code 0 whose node is decided past the trip point within wait_ns of its step, or -1
    function int search_cross(bit pull_down, bit chop, int pu, real wait_ns);
      real trip = value["vddq_v"] / 2.0 + trip_v(chop);
      for (int c = 0; c < 128; c++) begin
        real node = pull_down ? inner_v(pu, c) : pad_v(c);
        real past = pull_down ? trip - node : node - trip;
        bit  decided = past > 0.0 && settle_time_ns(!pull_down, chop, 1000.0 * past) <= wait_ns;
        if (decided) return c == 0 ? -1 : c;
      end
      return -1;
    endfunction

    function int chopped_cross(bit pull_down, int pu, real wait_ns);
      int direct = search_cross(pull_down, 1'b0, pu, wait_ns);
      int swapped = search_cross(pull_down, 1'b1, pu, wait_ns);
      return direct < 0 || swapped < 0 ? -1 : (direct + swapped + 1) / 2;
    endfunction

    // READ PATH

    function real strobe_delay(int coarse, int units);
      return value["insertion_ps"] + coarse * value["coarse_ps"] + units * value["fine_step_ps"];
    endfunction

    function real vref_mv(int code);
      return 1000.0 * value["vddq_v"] * (0.5 + code * 0.44 / 63.0);
    endfunction

    function real vref_lsb_mv();
      return 1000.0 * value["vddq_v"] * 0.44 / 63.0;
    endfunction

    // A diamond eye: full height at its centre time, none at its edges.
    function bit in_eye(real offset_ps, real vref);
      real left = value["eye_left_ps"];
      real right = value["eye_right_ps"];
      real half_width = (right - left) / 2.0;
      real x = offset_ps - (left + right) / 2.0;
      real half_height;
      if (x < 0.0) x = -x;
      if (x >= half_width) return 1'b0;
      half_height = value["eye_height_mv"] / 2.0 * (1.0 - x / half_width);
      return (vref > value["eye_centre_mv"] ? vref - value["eye_centre_mv"] : value["eye_centre_mv"] - vref) < half_height;
    endfunction

  endclass

  loop_case current;

endpackage
