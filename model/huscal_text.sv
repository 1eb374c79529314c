// Words and numbers of a text line

package huscal_text;

  // Split on blanks by hand
  // $sscanf with more string fields than words returns a count in Icarus and -1 in Verilator, so neither can tell a
  // short line from a garbled one.
  // Name the blanks by their codes, since Icarus reads \r in a string literal as a plain r
  function automatic bit blank(input byte character);
    return character == 8'd32 || character == 8'd9 || character == 8'd10 || character == 8'd13;
  endfunction

  function automatic int word_count(input string line);
    int count = 0;
    for (int i = 0; i < line.len(); i++)
      if (!blank(line[i]) && (i == 0 || blank(line[i - 1])))
        count++;
    return count;
  endfunction

  function automatic string word(input string line, input int index);
    int count = -1;
    int first = 0;
    for (int i = 0; i < line.len(); i++) begin
      if (!blank(line[i]) && (i == 0 || blank(line[i - 1]))) begin
        count++;
        first = i;
      end
      if (count == index && !blank(line[i]) && (i + 1 == line.len() || blank(line[i + 1])))
        return line.substr(first, i);
    end
    return "";
  endfunction

  // Read a number in plain or exponent form
  // Check every character first, because $sscanf reads the leading number of a garbled token and drops the rest.
  function automatic bit is_number(input string token);
    real value;
    byte character;
    if (token.len() == 0) return 1'b0;
    for (int i = 0; i < token.len(); i++) begin
      character = token[i];
      if (!((character >= "0" && character <= "9") || character == "." || character == "e" || character == "E"
            || character == "+" || character == "-"))
        return 1'b0;
    end
    return $sscanf(token, "%f", value) == 1;
  endfunction

  function automatic real number(input string token);
    real value;
    value = 0.0;
    if ($sscanf(token, "%f", value) != 1) value = 0.0;
    return value;
  endfunction

endpackage
