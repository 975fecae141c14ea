Build benchmark
===============

Run by ``python -m effort.benchmark`` (``make bench``) on 2026-12-20, on a machine with 8 cores, x86_64, Python 3.11.7. Each build starts from an empty build folder, so every point is simulated and no cache entry is used. The simulator-bound limit is the summed transient solve time over the number of workers, which is the wall time the build would take with no model loads, no job control and no idle worker.

==========  =====  ==========  ===========  ==========  =============  ===============  =========
cores       jobs   wall (s)    transients   loads       solve sum (s)  limit (s)        ratio
==========  =====  ==========  ===========  ==========  =============  ===============  =========
all         8      631         7357         61          2516           315              2.01
0,1         2      1520        7357         43          2261           1130             1.34
==========  =====  ==========  ===========  ==========  =============  ===============  =========

One point (inv_1, 78 ps input transition, 10 fF load, both edges) was also run 5 times in a loaded session and as its own ngspice process, which loads the models each time.

=========================  ========
way                        time (s)
=========================  ========
model load of a session    7.48
point in a loaded session  0.069
point as its own process   5.992
=========================  ========

A point as its own process took 87 times as long as the same point in a loaded session.
