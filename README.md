# jelpadlink

jelpadlink is a contactless chip-to-chip data lane for IHP SG13G2. Two dies are stacked face to face, and a 20 um TopMetal2 mini-pad on each couples through the oxide (7 fF at a 2 um gap). The lane carries 500 Mb/s by return-to-VDD/2 signalling into a StrongARM sense flip-flop, with a forwarded clock on a pad twenty times larger. A pin selects 100 Mb/s.

## Set-up

You need the SG13G2 kit under `PDK_ROOT`, ngspice 45, Icarus Verilog, Yosys, Python 3 with pytest, and `signoff`, the sign-off command that this project is judged by. Only a last line of `SIGNOFF PASS` from `signoff run signoff/jelpadlink.toml` is signed off.

    make sim     # the 500 Mb/s lane at the typical corner
    make test    # unit tests, the whole sign-off run and the open items

What is not met or not built yet is listed in signoff/pending, which `make test` prints.
