# ----------------------------------------------------------------------------
# quoin/decks.py     ngspice decks of the model bench and sweeps
# ----------------------------------------------------------------------------

import os
import subprocess
import sys
from pathlib import Path

from quoin.data import MeasureError

ROOT = Path(__file__).resolve().parent.parent
OSDI = ROOT / "build" / "model" / "pga_amp.osdi"

# gain codes of the decoder, gain: (gain0, gain1)
CODES = {1: (0, 0), 2: (1, 0), 4: (0, 1), 8: (1, 1)}

# ----------------------------------------------------------------------------
# Amplifier views
# ----------------------------------------------------------------------------

# Both views put the core's outputs on outcp and outcn. The 0 V sources
# vsop and vson carry them to the outputs, so that the load current of the
# string and the rated load can be read.
TRANSISTOR = """\
xbias vdd 0 isrc1 isrc2 isnk1 isnk2 pwdn pwdnb pga_bias
xcore vdd 0 corep coren outcp outcn outcp outcn cm1 cm1 isrc1 isrc2 isnk1 isnk2 midp midn pwdn pwdnb pga_core
"""

# test currents into the mid nodes, off until an analysis turns them on
INJECTION = """\
imp 0 midp dc 0 ac 0
imn midn 0 dc 0 ac 0
"""

MODEL = """\
.model pga_fit pga_amp {parameters}
namp corep coren outcp outcn vdd 0 pga_fit
"""

# ----------------------------------------------------------------------------
# Loop opened for AC at the summing nodes, as in benches/openloop.sp
# ----------------------------------------------------------------------------

OPENLOOP = """\
* {title}
.include {header}
.include {netlist}
{options}

vdd   vdd 0 {{vdd}}
vmid  mid 0 {{vdd/2}}

vsrcp srcp 0 {cm}
{srcn}
rsp   srcp inp 1k {quiet}
rsn   srcn inn 1k {quiet}

vg0 gain0 0 {{{code0}*vdd}}
vg1 gain1 0 {{{code1}*vdd}}
vpd pd 0 0

{amplifier}
xladder  0 inp inn outp outn ampp ampn en1 en2 en4 en8 pga_ladder
xdecoder vdd 0 gain0 gain1 pd en1 en2 en4 en8 pwdn pwdnb pga_decoder

vsop outcp outp 0
vson outcn outn 0

lbp ampp corep 1k
lbn ampn coren 1k
cbp corep testp 1
cbn coren testn 1
vtp testp 0 dc 0 ac {acp} {wavep}
vtn testn 0 dc 0 ac {acn} {waven}

rlp outp mid 10k {quiet}
rln outn mid 10k {quiet}
clp outp 0 2p
cln outn 0 2p

.control
{preamble}
set num_threads=1
{analyses}
.endc
.end
"""

# source of the inn leg, a fixed level
SOURCE_FIXED = "vsrcn srcn 0 {cm}"

# ----------------------------------------------------------------------------
# Whole circuit from the source EMF, as in benches/closedloop.sp
# ----------------------------------------------------------------------------

CLOSEDLOOP = """\
* {title}
.include {header}
.include {netlist}
{options}

vdd   vdd 0 {{vdd}}
vmid  mid 0 {{vdd/2}}

vsrcp srcp 0 dc {cm} ac 0.5 {sinep}
vsrcn srcn 0 dc {cm} ac 0.5 180 {sinen}
rsp   srcp inp 1k {quiet}
rsn   srcn inn 1k {quiet}

vg0 gain0 0 {{{code0}*vdd}}
vg1 gain1 0 {{{code1}*vdd}}
vpd pd 0 0

{amplifier}
xladder  0 inp inn outp outn corep coren en1 en2 en4 en8 pga_ladder
xdecoder vdd 0 gain0 gain1 pd en1 en2 en4 en8 pwdn pwdnb pga_decoder

vsop outcp outp 0
vson outcn outn 0

rlp outp mid 10k {quiet}
rln outn mid 10k {quiet}
clp outp mid 2p
cln outn mid 2p

.control
{preamble}
set num_threads=1
{analyses}
.endc
.end
"""


# Sparse 1.3 under ngbehavior=hs solves the model's loop with the 1 F and
# 1 kH parts wrongly above 1 MHz (the gain grows with frequency), while KLU
# gives the same answer as Sparse without hs. KLU breaks .noise, so noise
# decks choose Sparse after the corner's header, which selects KLU; the
# last choice in a deck is the one that ngspice takes.
KLU = ".options klu"
SPARSE = ".options sparse"


def model_view(parameters):
    text = " ".join(f"{name}={value:.6g}" for name, value in sorted(parameters.items()))
    return MODEL.format(parameters=text)


def preamble(model):
    """pre_osdi for a deck that holds the model; the .osdi must exist."""
    if not model:
        return ""
    if not OSDI.is_file():
        raise MeasureError(f"{OSDI}: missing, build it with make model")
    return f"pre_osdi {OSDI}"


def run(deck_path, text):
    """Write a deck and run it in its folder; raise on any ngspice failure.

    A transient that stops with its timestep too small is run once more
    with Gear integration, which damps the trapezoidal rule's ringing at a
    sharp edge; the retry is noted on stderr.
    """
    deck_path = Path(deck_path)
    failed, code, log_text = _run_once(deck_path, text)
    if failed and any("timestep too small" in line.lower() for line in failed):
        note(f"{deck_path.name}: timestep too small, run again with Gear integration")
        text = text.replace("\n.control", "\n.options method=gear\n.control", 1)
        failed, code, log_text = _run_once(deck_path, text)
    if failed:
        raise MeasureError(f"{deck_path.name}: ngspice failed: {failed[:3]} (exit {code})")
    return log_text


def _run_once(deck_path, text):
    deck_path.write_text(text)
    log_path = deck_path.with_suffix(".log")
    with open(log_path, "w") as log:
        result = subprocess.run(["ngspice", "-b", deck_path.name], cwd=deck_path.parent,
                                stdout=log, stderr=subprocess.STDOUT, env=_environment())
    log_text = log_path.read_text(errors="replace")
    failed = [line for line in log_text.splitlines()
              if line.lower().startswith(("error", "fatal"))
              or "simulation(s) aborted" in line.lower()
              or "timestep too small" in line.lower()]
    if result.returncode != 0 and not failed:
        failed = [f"exit {result.returncode}"]
    return failed, result.returncode, log_text


def _environment():
    environment = dict(os.environ)
    environment.setdefault("OMP_NUM_THREADS", "1")
    return environment


def note(*words):
    print(*words, file=sys.stderr, flush=True)
