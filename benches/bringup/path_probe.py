import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
import cosim
import spicerun

LOGIC_PERIOD = 1.25e-9
RUN = 30e-9

env = spicerun.environment()
controller = cosim.hookup(env["SIGNOFF_DIR"], init_code=60, clk="ck_logic")

# A source clock through a kit buffer gives the adc_bridge a transistor edge.
body = f"""
vdd vdd 0 {{vdd}}
vclk ck_src 0 pulse(0 {{vdd}} 0.3n 20p 20p {LOGIC_PERIOD / 2 - 20e-12:g} {LOGIC_PERIOD:g})
xck ck_src vdd 0 ck_logic BUFx2_ASAP7_75t_R
{cosim.reset_source("rst_n", 1e-9)}
vdec dec 0 {{vdd}}
vwin win 0 {{vdd}}
vstby stby 0 0
{controller}
cld ld 0 1f
cm0 code_m0 0 1f
.tran 1p {RUN:g}
.meas tran ld_rise1 when v(ld)='vdd/2' rise=1
.meas tran ld_rise2 when v(ld)='vdd/2' rise=2
.meas tran ld_fall2 when v(ld)='vdd/2' fall=2
.meas tran ck_rise when v(ck_logic)='vdd/2' rise=12
.meas tran ld_after_ck trig v(ck_logic) val='vdd/2' rise=12 targ v(ld) val='vdd/2' rise=1
.meas tran m0 find v(code_m0) at={RUN - 0.1e-9:g}
.meas tran m1 find v(code_m1) at={RUN - 0.1e-9:g}
.meas tran m2 find v(code_m2) at={RUN - 0.1e-9:g}
.meas tran m3 find v(code_m3) at={RUN - 0.1e-9:g}
.meas tran s3 find v(code_s3) at={RUN - 0.1e-9:g}
.meas tran fl find v(fl_en) at={RUN - 0.1e-9:g}
.meas tran pd find v(pdn1) at={RUN - 0.1e-9:g}
"""
names = ["ld_rise1", "ld_rise2", "ld_fall2", "ck_rise", "ld_after_ck", "m0", "m1", "m2", "m3", "s3", "fl", "pd"]
values = spicerun.run("path_probe", "* controller path probe", body, levels=cosim.LEVELS, expect=names)
for name in names:
    print(f"{name} = {values[name]:.6g}")
print(f"update_cycles = {(values['ld_rise2'] - values['ld_rise1']) / LOGIC_PERIOD:.3f}")
print(f"ld_high_cycles = {(values['ld_fall2'] - values['ld_rise2']) / LOGIC_PERIOD:.3f}")
