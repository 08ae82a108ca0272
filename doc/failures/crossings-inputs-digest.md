# Crossings record: runs marked stale by a bench they never read

`scripts/crossings.py` records a digest of every file that a run reads, so that `make crossings` redoes a run whose inputs changed and the table lists it as a miss. The digest took every bench under bench/, so adding the CPU-time record to core_rw.sp, a bench that no crossing runs, marked all 21 runs of the first complete record as made from other inputs.

The digest now takes only the benches that the record runs (the block benches, access_fast and the harness), and the record was made again from the start (`make crossings CROSSINGS_ROOT=/work/runs/crossings2`), which is the run that doc/crossings.md shows.
