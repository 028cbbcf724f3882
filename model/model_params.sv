// Reader of the model's fitted parameters: a text file of `name = value` lines.
`timescale 1ps / 1ps

package model_params;

  real   values[string];
  string source = "";

  function automatic string trimmed(string text);
    int first = 0;
    int last  = text.len() - 1;
    while (first <= last && (text[first] == " " || text[first] == "\t" || text[first] == "\n" || text[first] == "\r"))
      first++;
    while (last >= first && (text[last] == " " || text[last] == "\t" || text[last] == "\n" || text[last] == "\r"))
      last--;
    return (first > last) ? "" : text.substr(first, last);
  endfunction

  function automatic bit is_name(string text);
    if (text.len() == 0) return 0;
    for (int k = 0; k < text.len(); k++) begin
      byte c = text[k];
      if (!((c >= "a" && c <= "z") || (c >= "A" && c <= "Z") || (c >= "0" && c <= "9") ||
            c == "_" || c == "." || c == "[" || c == "]"))
        return 0;
    end
    return 1;
  endfunction

  // A plain decimal or exponent number, nothing else
  function automatic bit is_number(string text);
    bit digits = 0;
    bit point = 0;
    bit exponent = 0;
    if (text.len() == 0) return 0;
    for (int k = 0; k < text.len(); k++) begin
      byte c = text[k];
      if (c >= "0" && c <= "9") digits = 1;
      else if (c == "+" || c == "-") begin
        if (!(k == 0 || text[k-1] == "e" || text[k-1] == "E")) return 0;
      end else if (c == ".") begin
        if (point || exponent) return 0;
        point = 1;
      end else if (c == "e" || c == "E") begin
        if (exponent || !digits) return 0;
        exponent = 1;
        digits = 0;
      end else return 0;
    end
    return digits;
  endfunction

  function automatic void load(string path);
    int    fd;
    int    number = 0;
    string line;
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "model: cannot open the parameter file '%s'", path);
    source = path;
    while ($fgets(line, fd) > 0) begin
      int    equals = -1;
      string name, text;
      real   value;
      number++;
      for (int k = 0; k < line.len(); k++)
        if (line[k] == "#") begin
          line = (k == 0) ? "" : line.substr(0, k - 1);
          break;
        end
      line = trimmed(line);
      if (line.len() == 0) continue;
      for (int k = 0; k < line.len(); k++)
        if (line[k] == "=") begin
          equals = k;
          break;
        end
      if (equals <= 0 || equals == line.len() - 1)
        $fatal(1, "model: %s line %0d is not 'name = value': '%s'", path, number, line);
      name = trimmed(line.substr(0, equals - 1));
      text = trimmed(line.substr(equals + 1, line.len() - 1));
      if (!is_name(name) || !is_number(text))
        $fatal(1, "model: %s line %0d is not 'name = value': '%s'", path, number, line);
      if (values.exists(name))
        $fatal(1, "model: %s line %0d sets %s a second time", path, number, name);
      void'($sscanf(text, "%f", value));
      values[name] = value;
    end
    $fclose(fd);
    if (number == 0 || values.num() == 0) $fatal(1, "model: the parameter file '%s' is empty", path);
  endfunction

  function automatic real get(string name);
    if (!values.exists(name)) $fatal(1, "model: the parameter file '%s' has no %s", source, name);
    return values[name];
  endfunction

  function automatic real get_or(string name, real fallback);
    return values.exists(name) ? values[name] : fallback;
  endfunction

  function automatic real item(string name, int index);
    return get($sformatf("%s[%0d]", name, index));
  endfunction

endpackage
