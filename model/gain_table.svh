// the including module reads its parameters with parameters.svh; these are the path gains at
// every trim code, as model_top and the trim bench take them

real middle_re[3], middle_im[3], table_re[72], table_im[72];

function automatic string path_of(input int path);
  return path == 0 ? "a" : path == 1 ? "b" : "c";
endfunction

function automatic int entry(input int stepped, input int code, input int path);
  return (stepped * 8 + code) * 3 + path;
endfunction

// names from index on, and the index after them
task automatic name_gains(inout int index);
  for (int path = 0; path < 3; path++) begin
    names[index++] = $sformatf("gain_mid_%s_re", path_of(path));
    names[index++] = $sformatf("gain_mid_%s_im", path_of(path));
  end
  for (int stepped = 0; stepped < 3; stepped++)
    for (int code = 0; code < 8; code++)
      if (code != 4)
        for (int path = 0; path < 3; path++) begin
          names[index++] = $sformatf("gain_%s%0d_%s_re", path_of(stepped), code, path_of(path));
          names[index++] = $sformatf("gain_%s%0d_%s_im", path_of(stepped), code, path_of(path));
        end
endtask

task automatic take_gains();
  for (int path = 0; path < 3; path++) begin
    middle_re[path] = value_of($sformatf("gain_mid_%s_re", path_of(path)));
    middle_im[path] = value_of($sformatf("gain_mid_%s_im", path_of(path)));
  end
  for (int stepped = 0; stepped < 3; stepped++)
    for (int code = 0; code < 8; code++)
      for (int path = 0; path < 3; path++)
        if (code == 4) begin
          table_re[entry(stepped, code, path)] = middle_re[path];
          table_im[entry(stepped, code, path)] = middle_im[path];
        end else begin
          table_re[entry(stepped, code, path)] = value_of($sformatf("gain_%s%0d_%s_re", path_of(stepped), code, path_of(path)));
          table_im[entry(stepped, code, path)] = value_of($sformatf("gain_%s%0d_%s_im", path_of(stepped), code, path_of(path)));
        end
endtask

// the mid-code gain plus each path's own step, which also moves the other two
task automatic gain_at(input int path, input logic [2:0] code_a, input logic [2:0] code_b, input logic [2:0] code_c,
                       output real re, output real im);
  re = middle_re[path];
  im = middle_im[path];
  re += table_re[entry(0, code_a, path)] - middle_re[path];
  im += table_im[entry(0, code_a, path)] - middle_im[path];
  re += table_re[entry(1, code_b, path)] - middle_re[path];
  im += table_im[entry(1, code_b, path)] - middle_im[path];
  re += table_re[entry(2, code_c, path)] - middle_re[path];
  im += table_im[entry(2, code_c, path)] - middle_im[path];
endtask
