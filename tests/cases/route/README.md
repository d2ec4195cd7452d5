# tests/cases/route: inputs of the drive table's assembly test (tests/route/test_table.sh)

runs/CORNER/table.csv and figures.txt: the files benches/route/run.sh wrote at tt, ss and ff in the runs here of
commit e81525e on 2026-12-22 (build/route/CORNER, copied unchanged by cp), the runs whose table the integration
guide holds. The test makes its broken variants from them in a temporary folder.
