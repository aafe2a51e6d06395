# Inner-margin cases

`make_cases.py` in this folder writes every `.txt` file here. Run it with `python3 make_cases.py` after you
change it, and commit the files that it writes together with it. Each file has the columns of the deck's
`wrdata` output for one kept cycle, followed by the line `done`.
