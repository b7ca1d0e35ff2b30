// the including module declares COUNT, names, values and seen

task automatic store(input string key, input real number);
  int index;
  index = -1;
  for (int k = 0; k < COUNT; k++)
    if (key == names[k])
      index = k;
  if (index < 0)
    $fatal(1, "unknown parameter %s", key);
  if (seen[index])
    $fatal(1, "parameter %s given twice", key);
  seen[index] = 1'b1;
  values[index] = number;
endtask

task automatic read_parameters();
  string path, line, name, extra;
  real number;
  int handle, fields;

  if (!$value$plusargs("params=%s", path))
    $fatal(1, "no parameter file: give +params=FILE");
  handle = $fopen(path, "r");
  if (handle == 0)
    $fatal(1, "cannot open %s", path);

  // one name and value a line, # starts a comment
  for (int count = 0; count < 10000 && !$feof(handle); count++) begin
    line = "";
    if ($fgets(line, handle) == 0)
      break;
    name = "";
    extra = "";
    fields = $sscanf(line, "%s %f %s", name, number, extra);
    if (name.len() > 0 && name.substr(0, 0) == "#")
      continue;
    if (fields == 2)
      store(name, number);
    else if (name != "")
      $fatal(1, "unreadable line: %s", line);
  end
  $fclose(handle);
  for (int k = 0; k < COUNT; k++)
    if (!seen[k])
      $fatal(1, "parameter %s is missing", names[k]);
endtask

function automatic real value_of(input string key);
  for (int k = 0; k < COUNT; k++)
    if (key == names[k])
      return values[k];
  $fatal(1, "the model asks for %s, which it does not read", key);
  return 0.0;
endfunction
