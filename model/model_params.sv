`timescale 1ps/1fs

package model_params;

  real entries[string];
  bit loaded = 0;
  int errors[string];

  // result file of the testbench, which lists every assertion with its time
  int report = 0;

  // first few messages of each kind, then count only
  localparam int MESSAGES_PER_KIND = 10;

  function automatic bit is_space(byte character);
    return character == " " || character == "\t" || character == "\n" || character == "\r";
  endfunction

  function automatic bit is_digit(byte character);
    return character >= "0" && character <= "9";
  endfunction

  // [sign] digits [. digits] [e [sign] digits], with a digit before or after the point
  function automatic bit is_number(string text);
    int position = 0;
    int digits = 0;
    if (text.len() == 0) return 0;
    if (text[0] == "+" || text[0] == "-") position++;
    while (position < text.len() && is_digit(text[position])) begin
      position++;
      digits++;
    end
    if (position < text.len() && text[position] == ".") begin
      position++;
      while (position < text.len() && is_digit(text[position])) begin
        position++;
        digits++;
      end
    end
    if (digits == 0) return 0;
    if (position < text.len() && (text[position] == "e" || text[position] == "E")) begin
      position++;
      if (position < text.len() && (text[position] == "+" || text[position] == "-")) position++;
      digits = 0;
      while (position < text.len() && is_digit(text[position])) begin
        position++;
        digits++;
      end
      if (digits == 0) return 0;
    end
    return position == text.len();
  endfunction

  function automatic void split(string line, ref string words[$]);
    string word = "";
    words.delete();
    for (int index = 0; index < line.len(); index++) begin
      if (line[index] == "#") break;
      if (is_space(line[index])) begin
        if (word.len() > 0) words.push_back(word);
        word = "";
      end else begin
        word = {word, string'(line[index])};
      end
    end
    if (word.len() > 0) words.push_back(word);
  endfunction

  function automatic void load();
    string path;
    string line;
    string words[$];
    int file;
    int number = 0;
    real value;
    if (loaded) return;
    loaded = 1;
    if (!$value$plusargs("params=%s", path)) $fatal(1, "no parameter file: give +params=PATH");
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "cannot open parameter file %s", path);
    while ($fgets(line, file) > 0) begin
      number++;
      while (line.len() > 0 && (line[line.len() - 1] == "\n" || line[line.len() - 1] == "\r"))
        line = line.substr(0, line.len() - 2);
      split(line, words);
      if (words.size() == 0) continue;
      if (words.size() != 2 || !is_number(words[1]))
        $fatal(1, "%s, line %0d: not a name and a finite number: %s", path, number, line);
      if (entries.exists(words[0])) $fatal(1, "%s, line %0d: %s given twice", path, number, words[0]);
      value = words[1].atoreal();
      // a value past the double range reads as infinity
      if (value != value || value > 1.0e300 || value < -1.0e300)
        $fatal(1, "%s, line %0d: %s is not finite", path, number, words[0]);
      entries[words[0]] = value;
    end
    $fclose(file);
    if (entries.size() == 0) $fatal(1, "parameter file %s holds no entry", path);
  endfunction

  function automatic bit has(string name);
    load();
    return entries.exists(name);
  endfunction

  function automatic real get(string name);
    load();
    if (!entries.exists(name)) $fatal(1, "parameter %s is absent from the parameter file", name);
    return entries[name];
  endfunction

  // per-band and per-trim entries, for example osc_kf_09
  function automatic real entry(string prefix, int index);
    string name = $sformatf("%s_%02d", prefix, index);
    load();
    if (!entries.exists(name)) $fatal(1, "%s is absent: entry %0d of %s was never characterised", name, index, prefix);
    return entries[name];
  endfunction

  function automatic bit has_entry(string prefix, int index);
    return has($sformatf("%s_%02d", prefix, index));
  endfunction

  function automatic void fail(string kind, string text);
    if (!errors.exists(kind)) errors[kind] = 0;
    errors[kind]++;
    if (report != 0) $fdisplay(report, "fault %s %.6f", kind, $realtime);
    if (errors[kind] <= MESSAGES_PER_KIND) $error("%s: %s", kind, text);
  endfunction

  function automatic int count(string kind);
    return errors.exists(kind) ? errors[kind] : 0;
  endfunction

endpackage
