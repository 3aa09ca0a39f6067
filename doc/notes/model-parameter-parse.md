# Parameter lines with a unit suffix

The model's parameter reader first checked each line with `$sscanf(line, "%s %f %s", ...)` and required two items. Under Verilator 5.046 `$sscanf` returns -1 when the input ends before the format does, so a well-formed line gave -1, and `lag 1.5n` gave 3 with the value read as 1.5. A count could not tell a good line from one with a unit suffix or trailing text.

Fix: the reader splits each line into words itself and accepts exactly a name and a plain decimal number (optional sign, digits, point, exponent), checked character by character before the number is converted. A missing file, a missing name, a repeated name and any other line stop the run with `$fatal`. tests/test_model.py runs the built model with a garbled line and with a missing parameter.
