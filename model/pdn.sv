// Supply network of the slice: package R and L to the board, on-die decap with its series resistance.
package pdn;
  import parameter_file::*;

  class supply;
    real package_ohm, package_henry, decap_farad, decap_ohm, board_volts;
    real inductor_current, decap_volts;

    function new(block pdn_file, string name, real volts, real load);
      package_ohm = pdn_file.value({name, "_ohm"});
      package_henry = 1e-9 * pdn_file.value({name, "_nh"});
      decap_farad = 1e-9 * pdn_file.value({name, "_nf"});
      decap_ohm = pdn_file.value({name, "_esr_ohm"});
      board_volts = volts;
      inductor_current = load;
      decap_volts = volts - package_ohm * load;
    endfunction

    // one step of L di/dt = V_board - R i - v_die and C dv/dt = i - i_load, the current first
    function real advance(real dt, real load);
      real die_volts = decap_volts + decap_ohm * (inductor_current - load);
      inductor_current += dt / package_henry * (board_volts - package_ohm * inductor_current - die_volts);
      decap_volts += dt / decap_farad * (inductor_current - load);
      return decap_volts + decap_ohm * (inductor_current - load);
    endfunction
  endclass

endpackage
