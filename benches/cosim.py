import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LEVELS = ("ctrl_io",)
CELLS = ("BUFx2_ASAP7_75t_R",)

INPUTS = ("clk", "rst_n", "dec", "win", "stby")
CODE_M = tuple(f"code_m{bit}" for bit in range(7))
CODE_S = tuple(f"code_s{bit}" for bit in range(7))
BUFFERED = CODE_M + CODE_S + ("ld", "fl_en", "pdn1", "pdn2", "pup1", "pup2")


class CosimError(RuntimeError):
    pass


def compile_controller(folder, init_code, drop=None, image="ctrl.vvp", top="ctrl", sources=(), parameters=None):
    """Compile rtl/*.sv and any extra sources into folder/image with top's INIT_CODE (and DROP)
    set, and return the image path.

    ngspice lowers the case of sim_args, so the image name must be lower case and the
    deck must run in folder."""
    if image != image.lower() or "/" in image:
        raise CosimError(f"image name {image!r} must be a plain lower-case file name")
    if not 0 <= int(init_code) <= 127:
        raise CosimError(f"INIT_CODE {init_code} outside 0..127")
    if shutil.which("iverilog") is None:
        raise CosimError("iverilog not found")
    rtl = sorted(str(path) for path in (ROOT / "rtl").glob("*.sv"))
    if not rtl:
        raise CosimError("no rtl/*.sv")
    settings = {"INIT_CODE": int(init_code)}
    if drop is not None:
        settings["DROP"] = int(drop)
    settings.update(parameters or {})
    overrides = [f"-P{top}.{name}={value}" for name, value in settings.items()]
    target = Path(folder) / image
    command = ["iverilog", "-g2012", "-s", top, *overrides, "-o", str(target), *rtl, *map(str, sources)]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0 or not target.exists():
        raise CosimError(f"iverilog failed:\n{result.stdout}{result.stderr}")
    return target


def controller_lines(image="ctrl.vvp", clk="ck_logic", dec="dec", win="win", rst_n="rst_n", stby="stby",
                     lock="lock", vdd="vdd", vss="0", delay=1e-12, buffers=True, extra_in=(), extra_out=()):
    """Bridges, the d_cosim instance and the ctrl_io buffer level, as deck lines.

    The analog outputs are the nodes in BUFFERED (code_m0..code_m6, code_s0..code_s6,
    ld, fl_en, pdn1, pdn2, pup1, pup2), each driven by a kit buffer, and lock, driven
    by a bridge alone because it is only observed. buffers=False drives the analog
    outputs from the bridges directly, for behavioural benches without transistors."""
    for node in (clk, dec, win, rst_n, stby, lock, vdd, vss, *extra_in, *extra_out):
        if not re.fullmatch(r"[A-Za-z0-9_.]+", str(node)):
            raise CosimError(f"bad node name {node!r}")
    digital_in = " ".join([f"ctl_{name}" for name in INPUTS] + [f"ctl_x_{node}" for node in extra_in])
    code_m = " ".join(f"ctl_m{bit}" for bit in reversed(range(7)))
    code_s = " ".join(f"ctl_s{bit}" for bit in reversed(range(7)))
    digital_out = f"{code_m} {code_s} ctl_ld ctl_lock ctl_fl_en ctl_pdn1 ctl_pdn2 ctl_pup1 ctl_pup2"
    digital_out += "".join(f" ctl_x_{node}" for node in extra_out)
    bridged = [f"ctl_m{bit}" for bit in range(7)] + [f"ctl_s{bit}" for bit in range(7)]
    bridged += ["ctl_ld", "ctl_fl_en", "ctl_pdn1", "ctl_pdn2", "ctl_pup1", "ctl_pup2"]
    driven = " ".join(f"{name}_d" for name in bridged)
    outputs = " ".join(f"{name}_d" for name in bridged) if buffers else " ".join(BUFFERED)
    lines = [
        "* CONTROLLER",
        # in_low equal to in_high: an unknown state on every edge reads as two posedges.
        ".model ctl_adc adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12",
        # A 10 ps bridge ramp into a buffer stalled the time step at a later clock
        # breakpoint (timestep too small); 1 ps ramps run, and the buffer shapes the edge.
        ".model ctl_dac dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=1e-12 t_fall=1e-12",
        f'.model ctl_logic d_cosim simulation="ivlng" sim_args=["{image}"] delay={delay:g}',
        f"actl_in [{' '.join([clk, rst_n, dec, win, stby, *extra_in])}] [{digital_in}] ctl_adc",
        f"actl [{digital_in}] [{digital_out}] ctl_logic",
        f"actl_out [{' '.join(bridged)}] [{outputs}] ctl_dac",
        f"actl_lock [ctl_lock] [{lock}] ctl_dac",
    ]
    if extra_out:
        digital = " ".join(f"ctl_x_{node}" for node in extra_out)
        lines.append(f"actl_extra [{digital}] [{' '.join(extra_out)}] ctl_dac")
    if buffers:
        lines.append(f"xctl_io {driven} {' '.join(BUFFERED)} {vdd} {vss} ctrl_io")
    return "\n".join(lines)


def hookup(folder, init_code, drop=None, **nodes):
    """Compile the controller into folder and return its deck lines (see controller_lines)."""
    image = compile_controller(folder, init_code, drop)
    return controller_lines(image=image.name, **nodes)


def reset_source(node="rst_n", release=2e-9):
    """A reset held low until release, then ramped high in 20 ps."""
    return f"vctl_{node} {node} 0 pwl(0 0 {release:g} 0 {release + 20e-12:g} {{vdd}})"
