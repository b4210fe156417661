.. ---------------------------------------------------------------------------
.. runtime.rst  simulation and CI time of the fessa macro
.. ---------------------------------------------------------------------------

=============
fessa runtime
=============

1. Simulator settings
=====================

The macro decks (pattern, read, write) are the long runs of CI. Each
simulates the whole macro at transistor level, with the control logic as
kit cells, and signoff runs ngspice with one thread. The decks name KLU as
ngspice's direct solver, and ngspice's log confirms it ("Using KLU as
Direct Linear Solver"). KLU was kept after the comparison below, made
with ``/usr/bin/time`` on ``signoff sim`` at tt with ``--schematic``, with
the same netlists in both runs of the read bench, five macro runs sharing
the eight cores. The 49 figures of the read bench that end in a unit
agree to within 0.001 % between the two solvers.

.. list-table::
   :header-rows: 1

   * - Bench
     - Solver
     - CPU (s)
     - Figures
   * - read
     - Sparse
     - 501
     - reference
   * - read
     - KLU
     - 336
     - all within 0.001 %
   * - pattern
     - KLU
     - 487
     - 320 of 320

An earlier run of the pattern bench without KLU, on the netlists of the
same afternoon before the slice's wire-estimate capacitors were removed,
took 843 s at tt and read 320 of 320.

2. Continuous integration
=========================

The table gives the time of each job of one run of ``.ci/run`` on a clean
clone of the project with shared beside it and an empty HOME, on this
machine's eight cores with nothing else running but a few short block
benches at low priority. The signoff checks give their own wall seconds
in ``report.json``. The whole run took 1359 s of wall time and 6452 s of
CPU (6384 s user and 68 s system).

.. list-table::
   :header-rows: 1

   * - Job
     - Wall (s)
   * - tests of the offset tool
     - 82
   * - ``signoff run signoff/fessa.toml``, every bench at five corners
     - 1240
   * - its planted precharge fault, the headroom bench at five corners
     - 8
   * - ``signoff run signoff/slice.toml``, DRC, LVS and extraction
     - 5
   * - its offset row, 30 samples on the extracted slice and bias
     - 17
   * - its planted mirror fault, LVS
     - 1

The remaining 6 s of the run, found by difference, build the control
netlist, both layouts and the generated files and set up the tests'
virtual environment.

The macro configuration's benches run side by side on the eight cores,
and the pattern and read runs at the cold corners finish last. Faults aim
at the headroom bench and at LVS, never at the pattern or read bench,
which keeps the whole run near 23 minutes.

3. Benches of the model, logic and flow
=======================================

The model, logic, reset, flow and noise benches and the two planted
faults that come with them were added after the run above. Each was first
timed alone, as the table gives. The model bench runs at tt alone,
because its row is at tt, and runs three ngspice processes at once. The
noise bench carries no row, so sign-off does not run it.

.. list-table::
   :header-rows: 1

   * - Bench
     - Wall (s)
     - Run
   * - model, five block runs, the transistor read and Icarus
     - 99
     - ``make model-parameters``
   * - flow, the stock flow on one thread and OpenSTA at two corners
     - 55
     - ``signoff sim signoff/fessa.toml flow --corner tt``
   * - logic and reset, Icarus
     - under 5
     - ``signoff sim signoff/fessa.toml logic reset --corner tt``

The clean-clone run of ``.ci/run`` at commit cf8daf8, with these benches,
took 1341 s of wall time and 6823 s of CPU (6737 s user and 86 s system),
on the same eight cores with an empty HOME. The table gives its jobs.

.. list-table::
   :header-rows: 1

   * - Job
     - Wall (s)
   * - tests of the offset tool and the model bench
     - 85
   * - ``signoff run signoff/fessa.toml``, every bench at its corners
     - 1216
   * - its three planted faults, the headroom and timing benches at five
       corners and the logic bench
     - 14
   * - ``signoff run signoff/slice.toml``, DRC, LVS, extraction, offset
       and its planted fault
     - 23

4. Lean read path
=================

The clean-clone run of ``.ci/run`` at commit 454f494, on the lean read
path, took 2545 s of wall time and 14688 s of CPU (14563 s user and
125 s system) on this machine's eight cores with an empty HOME. One
metered read bench of ``tools/energy.py`` ran beside it throughout, so
these times are longer than those of the machine alone. The table gives
its jobs, from ``report.json``.

.. list-table::
   :header-rows: 1

   * - Job
     - Wall (s)
   * - tests of the offset tool and the model bench
     - 126
   * - ``signoff run signoff/fessa.toml``, every bench at its corners
     - 2224
   * - its three planted faults, the headroom and timing benches at five
       corners and the logic bench
     - 23
   * - ``signoff run signoff/slice.toml``, DRC, LVS, extraction, offset at
       five corners and its planted fault
     - 171

The pattern runs at ss, sf and fs finished last. Each macro deck holds
about 2.1 GB, and eight of them run at
once, so a run that adds macro decks of its own beside CI can reach the
machine's 24 GB. A ``make check`` beside four metered read benches lost
one of those benches to the kernel's memory limit.

5. Latest clean-clone run
=========================

The clean-clone run of ``.ci/run`` at commit 85a4256, with the circuits
of the lean read path and nothing else running, took 1363 s of wall time
and 7713 s of CPU (7584 s user and 130 s system) on this machine's eight
cores with an empty HOME. Its largest process held 2.25 GB. The table
gives its jobs, the tests from pytest and the rest from ``report.json``.

.. list-table::
   :header-rows: 1

   * - Job
     - Wall (s)
   * - tests of the offset tool, the model bench and the energy tool
     - 67
   * - ``signoff run signoff/fessa.toml``, every bench at its corners
     - 1206
   * - its three planted faults
     - 15
   * - ``signoff run signoff/slice.toml``, DRC, LVS, extraction, offset at
       five corners and its planted fault
     - 71
