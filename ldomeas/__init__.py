"""Measurements of the falloff-ldo benches that ngspice's meas cannot make.

Loop benches break the loop at one net into the driven side X and the driving side Y::

    VPRB x y dc 0 ac 0
    IPRB 0 y dc 0 ac 0

and write one raw file for each case with the six vectors that `read_tian` combines::

    .control
    set num_threads=1

    alter VPRB acmag=1
    alter IPRB acmag=0
    ac dec 20 1k 10g
    set tian_plot = $curplot

    alter VPRB acmag=0
    alter IPRB acmag=1
    ac dec 20 1k 10g

    let tian_vx_v = {$tian_plot}.v(x)
    let tian_vy_v = {$tian_plot}.v(y)
    let tian_ip_v = {$tian_plot}.i(vprb)
    let tian_vx_i = v(x)
    let tian_vy_i = v(y)
    let tian_ip_i = i(vprb)
    write tian_vfb_c11111_2p5ma.raw tian_vx_v tian_vy_v tian_ip_v tian_vx_i tian_vy_i tian_ip_i
    .endc

The write path is relative because a bench runs in its own folder ($SIGNOFF_DIR). Inside a
foreach loop, write tian_{$case}.raw, because ngspice reads $case.raw as one variable name.
The sweep must reach past the last -180 deg crossing, because a case without a gain margin
fails. Files are named tian_<probe>_c<code>_<load>.raw (probe vfb or pgate, load 0ma, 0p5ma
or 2p5ma) for `python3 -m ldomeas loop`, and tian_servo_t<trim>.raw for `python3 -m ldomeas servo`.
"""

from ldomeas.errors import MeasurementError, RawFileError
from ldomeas.loop import Margins, margins, read_tian, tian_return_ratio
from ldomeas.raw import Plot, read_raw
from ldomeas.transient import settling_time, undershoot_mv

__all__ = [
    "Margins",
    "MeasurementError",
    "Plot",
    "RawFileError",
    "margins",
    "read_raw",
    "read_tian",
    "settling_time",
    "tian_return_ratio",
    "undershoot_mv",
]
