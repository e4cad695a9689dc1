"""The logic's STATUS register by flag name."""
import math
import numbers

STATUS_BITS = ["BUSY", "DONE", "ZQ_TIMEOUT", "ZQ_RANGE",
               "STROBE_FAIL byte 0", "VREF_FAIL byte 0", "WORD_FAIL byte 0",
               "STROBE_FAIL byte 1", "VREF_FAIL byte 1", "WORD_FAIL byte 1",
               "RECENTRE_FAIL", "STROBE_CLIPPED byte 0", "STROBE_CLIPPED byte 1"]
REGISTER_BITS = 16
FLAGS_SHIFT = 2
FORMS = {"status": 0, "flags": FLAGS_SHIFT}

# A clipped strobe window keeps its centred code, and the lane still runs on it.
CLIPPED = ("STROBE_CLIPPED byte 0", "STROBE_CLIPPED byte 1")
NORMAL = ("DONE",)


def names(word, form="status"):
    """Flag names of a word, lowest bit first. form "status" reads the STATUS register as read,
    "flags" the flags word STATUS >> 2, which holds no BUSY or DONE."""
    if form not in FORMS:
        raise ValueError(f"no word form {form!r}")
    shift = FORMS[form]
    if isinstance(word, bool) or not isinstance(word, numbers.Real):
        raise ValueError(f"the {form} word {word!r} is not a number")
    if not math.isfinite(word) or word != int(word):
        raise ValueError(f"the {form} word {word!r} is not a whole number")
    word = int(word)
    if word < 0 or word >= 1 << (REGISTER_BITS - shift):
        raise ValueError(f"the {form} word {word} is outside {REGISTER_BITS - shift} bits")

    # unused bits
    used = len(STATUS_BITS) - shift
    if word >> used:
        unused = [bit for bit in range(used, REGISTER_BITS - shift) if word >> bit & 1]
        raise ValueError(f"the {form} word {word:#x} sets unused bit {', '.join(map(str, unused))}")

    return [STATUS_BITS[bit + shift] for bit in range(used) if word >> bit & 1]


def split(flags, finished=False):
    """Failures and warnings among flag names; DONE is neither. With finished, a STATUS word
    whose DONE is clear fails as "DONE clear"."""
    unknown = [name for name in flags if name not in STATUS_BITS]
    if unknown:
        raise ValueError(f"no flag named {', '.join(unknown)}")
    failures = [name for name in flags if name not in CLIPPED + NORMAL]
    warnings = [name for name in flags if name in CLIPPED]
    if finished and "DONE" not in flags:
        failures.append("DONE clear")
    return failures, warnings


def text(flags):
    """One line: the names joined by commas, or "none"."""
    return ", ".join(flags) or "none"


def clipped(flags):
    """1 when either byte's STROBE_CLIPPED is set."""
    return int(any(name in CLIPPED for name in flags))
