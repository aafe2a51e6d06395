"""Admittance deck of one OTA"""

import sys
import tomllib
from pathlib import Path

HERE = Path(__file__).resolve().parent
KIT_FILE = HERE.parents[1] / "echolattice" / "kits" / "sky130A.toml"

sys.path.insert(0, str(HERE))
from deck_parts import CIRCUIT, TRIM_SETTINGS, deck, indent, trim  # noqa: E402

TARGETS = ((1000, "1khz"), (100, "100hz"), (10000, "10khz"))

# Take C1 of the default section from the kit's section table
_SECTION = tomllib.loads(KIT_FILE.read_text())["section"]
C1_F = _SECTION["c1_units"] * _SECTION["unit_pf"] * 1e-12
FAILED_GM_NS = 0
FAILED_CAPACITANCE_FF = 1000000

LONE_OTA = """\
* Lone OTA at the input level with its own sink and its output held at 1.2 V
* The output current I flows from OTA_OUT into vhold, so i(vhold) is I. With I = (gm - s Clag) Vin
* a lagging output current reads a positive Clag, and a capacitance from the input to OUT reads a negative one.
* The current into an input is -i(vinp) or -i(vinn), and Cin is its imaginary part over w Vin.
xota vdd 0 ota_inp ota_inn ota_out ota_ib wlr_ota
i3 ota_ib 0 4n
vinp ota_inp 0 dc 1.2 ac 0
vinn ota_inn 0 dc 1.2 ac 0
vhold ota_out 0 dc 1.2
"""

SETTINGS = f"""\
* Take Clag / C1 at the drawn C1
let c1 = {C1_F:g}
let w = 0
"""

MEASURE = """\
* hold the lone OTA at the trimmed bias
alter i3 dc = $&iset
let w = 2*pi*f_target

* drive INP alone
alter @vinp[acmag] = 1
alter @vinn[acmag] = 0
ac lin 1 $&f_target $&f_target
let y = i(vhold)/v(ota_inp)
let gm_ns = real(y)*1e9
let clag_ff = -imag(y)/w*1e15
let cin_ff = -imag(i(vinp)/v(ota_inp))/w*1e15
let clag_c1 = clag_ff*1e-15/c1
echo "gm_{label}_ns = $&gm_ns"
echo "clag_{label}_ff = $&clag_ff"
echo "cin_{label}_ff = $&cin_ff"
echo "clag_c1_{label} = $&clag_c1"

* drive INN alone, where I = -(gm - s Clag) Vin
alter @vinp[acmag] = 0
alter @vinn[acmag] = 1
ac lin 1 $&f_target $&f_target
let y = i(vhold)/v(ota_inn)
let gm_ns = -real(y)*1e9
let clag_ff = imag(y)/w*1e15
let cin_ff = -imag(i(vinn)/v(ota_inn))/w*1e15
echo "gm_inn_{label}_ns = $&gm_ns"
echo "clag_inn_{label}_ff = $&clag_ff"
echo "cin_inn_{label}_ff = $&cin_ff"

* quiet the lone OTA for the next trim
alter @vinn[acmag] = 0
"""

FAILED = """\
* Print figures that no working OTA has, so that a failed trim can never pass a row.
echo "trim to {target} Hz failed at step $&step, gm is set to {gm} nS and Clag and Cin to {capacitance} fF"
echo "gm_{label}_ns = {gm}"
echo "clag_{label}_ff = {capacitance}"
echo "cin_{label}_ff = {capacitance}"
echo "clag_c1_{label} = {ratio:g}"
echo "gm_inn_{label}_ns = {gm}"
echo "clag_inn_{label}_ff = {capacitance}"
echo "cin_inn_{label}_ff = {capacitance}"
"""


def target_block(target, label):
    failed = FAILED.format(target=target, label=label, gm=FAILED_GM_NS, capacitance=FAILED_CAPACITANCE_FF,
                           ratio=FAILED_CAPACITANCE_FF * 1e-15 / C1_F)
    return "\n".join([
        trim(target),
        "let iref_na = iset*1e9",
        f'echo "iref_{label}_na = $&iref_na"',
        "if trimmed = 1",
        indent(MEASURE.format(label=label).rstrip("\n")),
        "else",
        indent(failed.rstrip("\n")),
        "end",
    ])


def admittance_deck():
    blocks = [target_block(target, label) for target, label in TARGETS]
    title = ("sos_lowpass admittance: gm, Clag and input capacitance of one OTA with its output held, "
             "at the equal bias trimmed to f0 of 1 kHz, 100 Hz and 10 kHz")
    return deck(title, TRIM_SETTINGS, SETTINGS, *blocks, circuit=CIRCUIT + "\n" + LONE_OTA)
