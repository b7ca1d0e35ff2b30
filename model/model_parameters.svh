// the including module declares BANDS and includes parameters.svh and gain_table.svh

function automatic int harmonic_of(input int band);
  case (band)
    0: return 1;
    1: return 2;
    2: return 3;
    3: return 5;
    default: return 9;
  endcase
endfunction

task automatic name_parameters();
  int index = 0;
  for (int band = 0; band < BANDS; band++)
    for (int path = 0; path < 3; path++) begin
      names[index++] = $sformatf("coefficient_%0d_%s_re", harmonic_of(band), path_of(path));
      names[index++] = $sformatf("coefficient_%0d_%s_im", harmonic_of(band), path_of(path));
    end
  for (int band = 0; band < BANDS; band++)
    names[index++] = $sformatf("pin_over_emf_%0d", harmonic_of(band));
  name_gains(index);
  foreach (names[k])
    if (k >= index) begin
      case (k - index)
        0: names[k] = "if_reference_hz";
        1: names[k] = "if_zero_hz";
        2: names[k] = "if_low_hz";
        3: names[k] = "if_low_q";
        4: names[k] = "if_high_hz";
        5: names[k] = "if_high_q";
        6: names[k] = "settle_s";
        7: names[k] = "noise_device";
        8: names[k] = "noise_source";
      endcase
    end
endtask

function automatic logic [2:0] digit(input string codes, input int index);
  if (codes.len() != 3 || codes[index] < "0" || codes[index] > "7")
    $fatal(1, "codes %s are not three digits 0 to 7", codes);
  return codes[index] - "0";
endfunction

function automatic real db(input real ratio);
  if (!(ratio > 0.0))
    $fatal(1, "a figure's ratio is %g", ratio);
  return 20.0 * $log10(ratio);
endfunction
