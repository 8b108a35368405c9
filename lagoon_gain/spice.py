"""One ngspice session per process, driven through libngspice."""

import ctypes
import os
import re

import numpy

LIBRARY_NAMES = ("libngspice.so.0", "/usr/local/lib/libngspice.so.0")

# ngspice vector types and flags
VOLTAGE_DENSITY = 5
SQUARED_VOLTAGE_DENSITY = 7
COMPLEX_FLAG = 2

# Share of the total that the device contributions must add up to
NOISE_SUM_TOLERANCE = 0.01


class SpiceError(RuntimeError):
    pass


class _Complex(ctypes.Structure):
    _fields_ = [("real", ctypes.c_double), ("imag", ctypes.c_double)]


class _VectorInfo(ctypes.Structure):
    _fields_ = [
        ("v_name", ctypes.c_char_p),
        ("v_type", ctypes.c_int),
        ("v_flags", ctypes.c_short),
        ("v_realdata", ctypes.POINTER(ctypes.c_double)),
        ("v_compdata", ctypes.POINTER(_Complex)),
        ("v_length", ctypes.c_int),
    ]


_SendChar = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_SendStat = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_ControlledExit = ctypes.CFUNCTYPE(
    ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p
)

# Output that means the command did not do its job. A failed meas keeps the
# value of an earlier meas of the same name in that plot, so its "failed!"
# line must stop the bench before it reads a stale figure.
_ERROR_PATTERNS = [
    re.compile(pattern, re.IGNORECASE)
    for pattern in (
        r"^error(?!\w)(?!\s*=)",
        r"^fatal\b",
        r"simulation\(s\) aborted",
        r"^doanalyses:",
        r"timestep too small",
        r"^dc solution failed",
        r"cannot recover",
        r"^command '.*' failed",
        r"no such command available",
        r"is not a valid .* line, ignored",
        r"could not find a valid modelname",
        r"please check your input netlist",
        r"simulation not started",
        r"^\.?meas(ure)?\b.*\bfailed!?$",
        r"^warning from checkvalid: vector .* is not available",
        r"non-increasing pwl time points",
    )
]

# ngspice can be initialised once per process and keeps its callbacks for good
_running = None


def _load_library():
    failures = []
    for name in LIBRARY_NAMES:
        try:
            library = ctypes.CDLL(name)
            break
        except OSError as error:
            failures.append(str(error))
    else:
        raise SpiceError("cannot load libngspice: " + "; ".join(failures))

    library.ngSpice_Init.argtypes = [
        _SendChar, _SendStat, _ControlledExit,
        ctypes.c_void_p, ctypes.c_void_p, ctypes.c_void_p, ctypes.c_void_p,
    ]
    library.ngSpice_Init.restype = ctypes.c_int
    library.ngSpice_Command.argtypes = [ctypes.c_char_p]
    library.ngSpice_Command.restype = ctypes.c_int
    library.ngGet_Vec_Info.argtypes = [ctypes.c_char_p]
    library.ngGet_Vec_Info.restype = ctypes.POINTER(_VectorInfo)
    library.ngSpice_CurPlot.argtypes = []
    library.ngSpice_CurPlot.restype = ctypes.c_char_p
    library.ngSpice_AllPlots.argtypes = []
    library.ngSpice_AllPlots.restype = ctypes.POINTER(ctypes.c_char_p)
    library.ngSpice_AllVecs.argtypes = [ctypes.c_char_p]
    library.ngSpice_AllVecs.restype = ctypes.POINTER(ctypes.c_char_p)
    return library


def _strings(pointer):
    names = []
    if pointer:
        index = 0
        while pointer[index] is not None:
            names.append(pointer[index].decode())
            index += 1
    return names


def error_lines(lines, expected=()):
    """The lines of ngspice output that report an error, less those the caller expects."""
    found = []
    for line in lines:
        text = line
        for stream in ("stdout ", "stderr "):
            if text.startswith(stream):
                text = text[len(stream):]
                break
        if any(pattern.search(text.strip()) for pattern in _ERROR_PATTERNS):
            if not any(text.strip() == wanted for wanted in expected):
                found.append(line)
    return found


class Session:
    """The ngspice session of this process.

    Every command runs synchronously. Every output line, stdout and stderr,
    is kept in self.log as ngspice sent it (with its "stdout " or "stderr "
    prefix).
    """

    def __init__(self):
        global _running
        if _running is not None:
            raise SpiceError("ngspice is already initialised in this process")

        library = _load_library()
        self.log = []
        self.exit_status = None
        callbacks = (_SendChar(self._output), _SendStat(self._status), _ControlledExit(self._exit))
        _running = (self, library, callbacks)
        self._library = library
        if library.ngSpice_Init(*callbacks, None, None, None, None) != 0:
            raise SpiceError("ngSpice_Init failed")

        self.command("set num_threads=1")

    def _output(self, text, ident, user):
        self.log.append(text.decode("utf-8", "replace").rstrip("\n"))
        return 0

    def _status(self, text, ident, user):
        return 0

    def _exit(self, status, immediate, quit_requested, ident, user):
        self.exit_status = status
        return 0

    def command(self, text, expected=()):
        """Run one ngspice command and return the lines it printed.

        expected holds whole lines that would read as errors but that the
        caller asked for, such as the pause of a stop condition.
        """
        if self.exit_status is not None:
            raise SpiceError(
                f"ngspice stopped with status {self.exit_status} after an earlier error, "
                f"so {text!r} was not run"
            )
        if not text.strip() or "\n" in text:
            raise SpiceError(f"one command per call, got {text!r}")
        if text.split()[0].lower().startswith("bg_"):
            raise SpiceError(f"background command {text!r} refused, since every run must be synchronous")

        start = len(self.log)
        status = self._library.ngSpice_Command(text.encode())
        lines = self.log[start:]
        errors = error_lines(lines, expected)

        # ngspice asks to be unloaded after this, so the session stays closed
        if self.exit_status is not None:
            raise SpiceError(
                f"ngspice stopped with status {self.exit_status} on {text!r}: "
                + " | ".join(errors or lines[-4:])
            )
        if status != 0 or errors:
            raise SpiceError(f"{text!r} failed: " + " | ".join(errors[:6] or lines[-4:] or ["no output"]))
        return lines

    def load(self, path, expected=()):
        """Source a deck file and return the lines it printed."""
        path = os.path.abspath(os.fspath(path))
        if not os.path.isfile(path):
            raise SpiceError(f"deck {path} not found")

        # A missing file stops ngspice for good, and a path with a space reads as missing
        if any(character.isspace() for character in path):
            raise SpiceError(f"ngspice cannot source a path with white space: {path}")
        return self.command(f"source {path}", expected)

    def vector(self, name, plot=None):
        """A copy of a vector, complex if ngspice holds it complex."""
        return self.vector_with_type(name, plot)[0]

    def vector_with_type(self, name, plot=None):
        """A copy of a vector and its ngspice type code (5 is V/sqrt(Hz), 7 is V^2/Hz)."""
        query = f"{plot}.{name}" if plot else name
        pointer = self._library.ngGet_Vec_Info(query.encode())
        if not pointer:
            raise SpiceError(f"vector {query} is missing")

        info = pointer.contents
        length = info.v_length
        if length <= 0:
            raise SpiceError(f"vector {query} is empty")
        if info.v_flags & COMPLEX_FLAG:
            if not info.v_compdata:
                raise SpiceError(f"complex vector {query} has no data")
            pairs = numpy.ctypeslib.as_array(
                ctypes.cast(info.v_compdata, ctypes.POINTER(ctypes.c_double)), shape=(length, 2)
            )
            data = pairs[:, 0] + 1j * pairs[:, 1]
        else:
            if not info.v_realdata:
                raise SpiceError(f"real vector {query} has no data")
            data = numpy.ctypeslib.as_array(info.v_realdata, shape=(length,)).copy()

        if numpy.isnan(data).any():
            raise SpiceError(f"vector {query} holds NaN")
        if not numpy.isfinite(data).all():
            raise SpiceError(f"vector {query} holds inf")
        return data, info.v_type

    def plot_names(self):
        return _strings(self._library.ngSpice_AllPlots())

    def current_plot(self):
        name = self._library.ngSpice_CurPlot()
        if not name:
            raise SpiceError("ngspice has no current plot")
        return name.decode()

    def vector_names(self, plot=None):
        plot = plot or self.current_plot()
        if plot not in self.plot_names():
            raise SpiceError(f"no plot named {plot}")
        return _strings(self._library.ngSpice_AllVecs(plot.encode()))


def _is_part(name, names):
    for separator in ("_", "."):
        head, found, _ = name.rpartition(separator)
        if found and head in names:
            return True
    return False


def noise_contributions(session, sources=(), plot=None):
    """Output noise PSD of a one-frequency .noise run and each device's share.

    Returns (total, {device: psd}), both in V^2/Hz. ngspice 45 writes one
    vector per device into the plot of a .noise run with pts_per_summary 1,
    plus one per noise mechanism of that device, which is left out here:

    | device | total vector | mechanisms |
    |---|---|---|
    | resistor rs | onoise_rs | onoise_rs_thermal, onoise_rs_1overf |
    | resistor rd in instance xa1 | onoise_r.xa1.rd | onoise_r.xa1.rd_thermal, ... |
    | diode d1 | onoise_d1 | onoise_d1_id, onoise_d1_rs, onoise_d1_1overf |
    | MOSFET m1 | onoise.m1 | onoise.m1.id, onoise.m1.1overf, onoise.m1.rg, ... |
    | kit nfet_01v8 xm1 in xa1 | onoise.m.xa1.xm1.msky130_fd_pr__nfet_01v8 | as for m1 |

    The device keys drop the "onoise_" or "onoise." in front (rs, r.xa1.rd,
    m.xa1.xm1.msky130_fd_pr__nfet_01v8). The vectors are in V/sqrt(Hz) and
    are squared here, unless "set sqrnoise" made them V^2/Hz already.
    Sources named in `sources` must be present.

    Note that a resistor with noisy=0 has no vector. The kit's fixed-width
    resistors (sky130_fd_pr__res_high_po_0p35 and its siblings) are
    behavioural and silent under the plain libs.tech/ngspice models, but
    under libs.tech/combined, which the sign-off loads, they wrap the generic
    sky130_fd_pr__res_high_po and make noise, so R_bias and R_damp stand in
    the table.
    """
    plot = plot or session.current_plot()
    names = session.vector_names(plot)
    if "onoise_spectrum" not in names:
        raise SpiceError(f"plot {plot} has no onoise_spectrum, so it is not a .noise run")

    def psd(name):
        data, kind = session.vector_with_type(name, plot)
        if data.size != 1:
            raise SpiceError(f"{plot}.{name} has {data.size} points, but the .noise run must be at one frequency")
        if kind == VOLTAGE_DENSITY:
            return float(data[0]) ** 2
        if kind == SQUARED_VOLTAGE_DENSITY:
            return float(data[0])
        raise SpiceError(f"{plot}.{name} has vector type {kind}, not an output voltage noise density")

    total = psd("onoise_spectrum")
    noise_names = {
        name for name in names if name.startswith(("onoise_", "onoise.")) and name != "onoise_spectrum"
    }
    devices = {
        name[len("onoise_"):]: psd(name) for name in sorted(noise_names) if not _is_part(name, noise_names)
    }

    missing = [source for source in sources if source not in devices]
    if missing:
        raise SpiceError(f"plot {plot} has no noise from {', '.join(missing)}")
    if total <= 0:
        raise SpiceError(f"total output noise in plot {plot} is {total} V^2/Hz")
    added = sum(devices.values())
    if abs(added - total) > NOISE_SUM_TOLERANCE * total:
        raise SpiceError(
            f"device noise in plot {plot} adds up to {100 * added / total:.2f} % of the total, "
            "so some vectors were not recognised"
        )
    return total, devices
