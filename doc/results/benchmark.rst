Build benchmark
===============

Run by ``python -m effort.benchmark`` (``make bench``) on 2026-12-21, on a machine with 8 cores, x86_64, Python 3.11.7. Each build starts from an empty build folder, so every point is simulated and no cache entry is used. The simulator-bound limit is the summed transient solve time over the number of workers, which is the wall time the build would take with no model loads, no job control and no idle worker.

Full build
----------

The cold builds of this benchmark (steps all and two) were not run this time.

The full builds committed with the library (``make library``, from the figures file of each, whose stats the build wrote), each on all cores:

========  ====  ==========  ===========  =====
tree      jobs  wall (s)    transients   loads
========  ====  ==========  ===========  =====
71e12c1   8     2795        37024        183
f9f134d   8     267         0            0
fc7f328   8     585         48           1
9171e03   4     682         0            0
c1a78c5   4     617         0            0
========  ====  ==========  ===========  =====

A full build takes every point that its cache holds from there, so a build on a warm cache counts only the transients that it ran, and its time is mostly the replay of cached searches.

Constraint grids of the full build of c1a78c5, and the probes of their searches that started from the value of the points next to them (the first point of each grid starts from the whole span):

=========  ====================  ========  ========  ======  =======  ========
cell       group                 grid      searches  median  largest  left out
=========  ====================  ========  ========  ======  =======  ========
dfxtp_1    D setup_rising        14 by 10  280       6       10       no
dfxtp_1    D hold_rising         13 by 11  286       5       12       no
dfxtp_1    CLK min_pulse_width   8         64        10      16       no
edfxtp_1   D setup_rising        9 by 8    144       7       11       no
edfxtp_1   D hold_rising         9 by 8    144       7       11       no
edfxtp_1   DE setup_rising       11 by 9   396       10      13       no
edfxtp_1   DE hold_rising        10 by 11  440       10      13       no
edfxtp_1   CLK min_pulse_width   6         48        11      16       no
sdfbbp_1   D setup_rising        9 by 8    288       6       10       no
sdfbbp_1   D hold_rising         8 by 8    256       7       11       no
sdfbbp_1   SCD setup_rising      8 by 6    192       6       12       no
sdfbbp_1   SCD hold_rising       8 by 8    256       7       11       no
sdfbbp_1   SCE setup_rising      8 by 6    192       6       12       no
sdfbbp_1   SCE hold_rising       10 by 12  480       7       11       no
sdfbbp_1   CLK min_pulse_width   7         224       11      16       no
=========  ====================  ========  ========  ======  =======  ========

CI
--

``.ci/run`` on a fresh clone of the tree, with an empty HOME and the shared folder beside the clone, as CI runs it. It rebuilds the sample of each corner from an empty build folder and carries the other cells from the committed library. Each stage runs from its first line in the log to the first line of the next. The unit tests run beside the sample build at a low priority (nice 10), so their stage is the time from the build's last line to the flow tests, what they outlast the build by; their own time, by pytest's count, follows the table.

==========  ========  ========  ========  ============  ============  =====================  ============  ============  ============  ============  =====================
cores       tree      wall (s)  wall (m)  set-up        sample build  flip-flop constraints  unit tests    flow tests    signoff       the rest      verdict
==========  ========  ========  ========  ============  ============  =====================  ============  ============  ============  ============  =====================
2-7         59b35ee   1334      22.2      69            560           152                    1             362           115           76            SIGNOFF OPEN effort
0,1         59b35ee   2404      40.1      72            1211          350                    1             532           159           79            SIGNOFF OPEN effort
==========  ========  ========  ========  ============  ============  =====================  ============  ============  ============  ============  =====================

The run on cores 2-7 left cores 0 and 1 to the pinned run, and the two ran at the same time.

On cores 2-7, the unit tests took 159 s by pytest's count, beside the sample build.
On cores 2-7, the sample confirmed 630 committed constraint searches of dfxtp_1 with 1260 probes, searched 0 again, and searched 12 points from the whole span with 178 probes (largest difference from the committed value 0.206 ps).
On cores 0,1, the unit tests took 906 s by pytest's count, beside the sample build.
On cores 0,1, the sample confirmed 630 committed constraint searches of dfxtp_1 with 1260 probes, searched 0 again, and searched 12 points from the whole span with 178 probes (largest difference from the committed value 0.206 ps).

Cost of a point
---------------

The timing of one point (step points) was not run this time.
