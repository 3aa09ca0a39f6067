`timescale 1ns / 1ps

package channel_parameters;

    real values[string];
    bit  loaded = 1'b0;

    function automatic bit is_digit(byte character);
        return character >= "0" && character <= "9";
    endfunction

    // a plain decimal number such as -1.5e-12, and nothing else
    function automatic bit is_number(string text);
        int position = 0;
        int digits = 0;
        if (position < text.len() && (text[position] == "+" || text[position] == "-"))
            position++;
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
        if (digits == 0)
            return 1'b0;
        if (position < text.len() && (text[position] == "e" || text[position] == "E")) begin
            position++;
            digits = 0;
            if (position < text.len() && (text[position] == "+" || text[position] == "-"))
                position++;
            while (position < text.len() && is_digit(text[position])) begin
                position++;
                digits++;
            end
            if (digits == 0)
                return 1'b0;
        end
        return position == text.len();
    endfunction

    function automatic bit is_blank(byte character);
        return character == " " || character == "\t" || character == "\n" || character == "\r";
    endfunction

    // whitespace-separated words of a line
    function automatic void split(string line, ref string words[$]);
        int first = -1;
        words.delete();
        for (int position = 0; position <= line.len(); position++) begin
            if (position == line.len() || is_blank(line[position])) begin
                if (first >= 0)
                    words.push_back(line.substr(first, position - 1));
                first = -1;
            end else if (first < 0) begin
                first = position;
            end
        end
    endfunction

    function automatic real to_real(string text);
        real value;
        void'($sscanf(text, "%f", value));
        return value;
    endfunction

    function automatic void load();
        string path;
        string line;
        string words[$];
        int file;
        int number = 0;
        if (!$value$plusargs("model_params=%s", path))
            $fatal(1, "model parameters: give the file as +model_params=PATH");
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "model parameters: cannot open %s", path);
        while ($fgets(line, file) != 0) begin
            number++;
            split(line, words);
            if (words.size() == 0 || words[0].substr(0, 0) == "#")
                continue;
            if (words.size() != 2 || !is_number(words[1]))
                $fatal(1, "%s:%0d: expected a name and a number, read '%s'", path, number, line);
            if (values.exists(words[0]))
                $fatal(1, "%s:%0d: %s is given twice", path, number, words[0]);
            values[words[0]] = to_real(words[1]);
        end
        $fclose(file);
        loaded = 1'b1;
    endfunction

    function automatic real get(string name);
        if (!loaded)
            load();
        if (!values.exists(name))
            $fatal(1, "model parameters: %s is missing", name);
        return values[name];
    endfunction

endpackage
