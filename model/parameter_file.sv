// Block parameter file: one item a line, its name and then its values.
package parameter_file;

  class block;
    string path;
    real items[string][$];

    function new(string folder, string name);
      int fd;
      string line, word, name_read;
      real values[$];
      path = {folder, "/", name, ".par"};
      fd = $fopen(path, "r");
      if (fd == 0) $fatal(1, "%s does not open", path);
      while ($fgets(line, fd) > 0) begin
        values.delete();
        name_read = "";
        word = "";
        for (int index = 0; index <= line.len(); index++) begin
          byte character = index < line.len() ? line.getc(index) : " ";
          if (character == " " || character == "\t" || character == "\n" || character == "\r") begin
            if (word.len() > 0) begin
              if (name_read == "") name_read = word;
              else values.push_back(number(word));
            end
            word = "";
          end else begin
            word = {word, string'(character)};
          end
        end
        if (name_read == "") continue;
        if (values.size() == 0) $fatal(1, "%s: %s has no value", path, name_read);
        if (items.exists(name_read)) $fatal(1, "%s: %s is given twice", path, name_read);
        items[name_read] = values;
      end
      $fclose(fd);
    endfunction

    // A word that is not wholly a number stops the model; atoreal alone would read it as 0.0.
    function real number(string word);
      int length = 0;
      for (int index = 0; index < word.len(); index++) begin
        byte character = word.getc(index);
        if (!((character >= "0" && character <= "9") || character == "." || character == "e" || character == "E"
              || character == "+" || character == "-"))
          $fatal(1, "%s: %s is not a number", path, word);
        length++;
      end
      if (length == 0) $fatal(1, "%s: empty value", path);
      return word.atoreal();
    endfunction

    function real value(string name);
      if (!items.exists(name)) $fatal(1, "%s: %s is missing", path, name);
      if (items[name].size() != 1) $fatal(1, "%s: %s is a table", path, name);
      return items[name][0];
    endfunction

    function void rows(string name, output real values[$]);
      if (!items.exists(name)) $fatal(1, "%s: %s is missing", path, name);
      values = items[name];
    endfunction
  endclass

endpackage
