"""Hand estimates of gate and junction capacitance from the kit's PSP cards, shared by the tests."""

import ast
import functools
import math
import re
from dataclasses import dataclass

import pytest

from egrv.kit import kit_file

MODELS = "libs.tech/ngspice/models"
SECTION = "mos_tt"

EPSILON_0 = 8.8541878128e-12
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([a-zA-Z]?)[a-zA-Z]*")

# PSP parameters read from the kit's cards: oxide and overlap, the CV geometry and the junctions
CARD_PARAMETERS = ("toxo", "epsroxo", "toxovo", "lov", "lap", "dlq", "wot", "dwq", "lvaro", "lvarl", "lvarw", "wvaro",
                   "cjorbot", "cjorsti", "cjorgat", "vbirbot", "vbirsti", "vbirgat", "pbot", "psti", "pgat")

# Diffusion of a one-finger device whose line gives no ad, as, pd or ps, as the kit's sg13_lv_nmos
# and sg13_lv_pmos subcircuits compute it in libs.tech/ngspice/models/sg13g2_moslv_mod.lib
# (the branch for as <= 1e-50 with ng = 1)
DIFFUSION_LENGTH = 0.34e-6
DIFFUSION_MINIMUM_WIDTH = 0.15e-6


def number(text):
    match = NUMBER.fullmatch(text)
    if not match:
        pytest.fail(f"not a SPICE number: {text}")
    suffix = match.group(2).lower()
    if suffix and suffix not in SCALE:
        pytest.fail(f"unknown scale in SPICE number {text}")
    return float(match.group(1)) * (SCALE[suffix] if suffix else 1.0)


# Model cards

def evaluate(expression, names):
    """Value of a card expression such as '2.2404e-09*sg13g2_lv_nmos_toxo'."""
    def value(node):
        if isinstance(node, ast.Expression):
            return value(node.body)
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return float(node.value)
        if isinstance(node, ast.Name) and node.id in names:
            return names[node.id]
        if isinstance(node, ast.UnaryOp) and isinstance(node.op, (ast.USub, ast.UAdd)):
            return -value(node.operand) if isinstance(node.op, ast.USub) else value(node.operand)
        if isinstance(node, ast.BinOp) and isinstance(node.op, (ast.Add, ast.Sub, ast.Mult, ast.Div)):
            left, right = value(node.left), value(node.right)
            return {ast.Add: left + right, ast.Sub: left - right, ast.Mult: left * right,
                    ast.Div: left / right if right else math.nan}[type(node.op)]
        pytest.fail(f"cannot evaluate {expression!r}")

    return value(ast.parse(expression.strip().strip("'"), mode="eval"))


def corner_parameters():
    text = kit_file(f"{MODELS}/cornerMOSlv.lib").read_text()
    section = re.search(rf"^\.LIB {SECTION}\s*$(.*?)^\.ENDL {SECTION}", text, re.MULTILINE | re.DOTALL)
    if not section:
        pytest.fail(f"cornerMOSlv.lib has no section {SECTION}")
    return {name: float(value) for name, value in re.findall(r"\.param\s+(\w+)\s*=\s*(\S+)", section.group(1))}


@functools.cache
def model_card(kind, pre_layout):
    text = kit_file(f"{MODELS}/sg13g2_moslv_parm.lib").read_text()
    card = re.search(rf"^\.model sg13g2_lv_{kind}_psp .*$((?:\n\+.*)*)", text, re.MULTILINE)
    if not card:
        pytest.fail(f"sg13g2_moslv_parm.lib has no card sg13g2_lv_{kind}_psp")
    names = dict(corner_parameters(), pre_layout=pre_layout)
    given = dict(re.findall(r"(\w+)\s*=\s*('[^']*'|\S+)", card.group(1)))
    missing = [name for name in CARD_PARAMETERS if name not in given]
    if missing:
        pytest.fail(f"the {kind} card has no {', '.join(missing)}")
    return {name: evaluate(given[name], names) for name in CARD_PARAMETERS}


# Devices

@dataclass
class Device:
    drain: str
    gate: str
    source: str
    kind: str
    parameters: dict

    def __getitem__(self, name):
        return self.parameters[name]


def schematic_diffusion(width):
    """{ad, as, pd, ps} of a one-finger device of this width (m) drawn without them."""
    held = max(width, DIFFUSION_MINIMUM_WIDTH)
    area = held * DIFFUSION_LENGTH
    perimeter = 2 * (held + DIFFUSION_LENGTH)
    return {"ad": area, "as": area, "pd": perimeter, "ps": perimeter}


def card_of(device):
    # the kit's subcircuit takes pre_layout=1 unless the device line says otherwise
    return model_card(device.kind, device.parameters.get("pre_layout", 1.0))


# Capacitances

def oxide(card, thickness):
    return EPSILON_0 * card["epsroxo"] / card[thickness]


def drawn_gate(device):
    """Drawn W*L*Cox plus the overlap on both sides."""
    card = card_of(device)
    return (device["w"] * device["l"] * oxide(card, "toxo")
            + 2 * device["w"] * card["lov"] * oxide(card, "toxovo"))


def model_gate(device):
    """The same over PSP's CV channel, LEcv = L + dLPS - 2 LAP + DLQ and WEcv = W + dWOD - 2 WOT + DWQ."""
    card = card_of(device)
    shift = card["lvaro"] * (1 + card["lvarl"] * 1e-6 / device["l"]) * (1 + card["lvarw"] * 1e-6 / device["w"])
    length = device["l"] + shift - 2 * card["lap"] + card["dlq"]
    width = device["w"] + card["wvaro"] - 2 * card["wot"] + card["dwq"]
    return width * length * oxide(card, "toxo") + 2 * width * card["lov"] * oxide(card, "toxovo")


def swing_average(zero_bias, built_in, grading, vdd):
    """Charge over a reverse swing from 0 to vdd, divided by vdd, of C0 / (1 + V/Vbi)^P."""
    return zero_bias * built_in / ((1 - grading) * vdd) * ((1 + vdd / built_in) ** (1 - grading) - 1)


def junction(device, side, vdd):
    """Bottom, STI edge and gate edge of one source or drain, as PSP splits them with SWJUNCAP 3."""
    card = card_of(device)
    area, perimeter, width = device[f"a{side}"], device[f"p{side}"], device["w"]
    parts = (("bot", area), ("sti", max(perimeter - width, 0.0)), ("gat", width))
    return sum(swing_average(card[f"cjor{part}"] * size, card[f"vbir{part}"], card[f"p{part}"], vdd)
               for part, size in parts)
