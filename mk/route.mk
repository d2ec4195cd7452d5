# mk/route.mk: the drive table (benches/route/run.sh), included by the Makefile. By hand only, not in CI or the
# sign-off (benches/route/README.md gives its CPU).
#   make drive-table CORNER=tt|ss|ff      one corner: build/route/CORNER/ (table.csv, table.md, figures.txt)
#   make drive-table CORNERS="tt ss ff"   every corner, one after the other
CORNER ?= tt
CORNERS ?= $(CORNER)

.PHONY: drive-table

drive-table: meas spiceinit
	@set -e; for c in $(CORNERS); do bash benches/route/run.sh $$c; done

# make route-table-test: the drive table's assembly (benches/route/table.sh) on the committed runs of
# tests/cases/route, its failures on a missing run, row or figure, and the refusals under the sign-off command
# (tests/route/test_table.sh; no simulation); part of make test
.PHONY: route-table-test
route-table-test:
	bash tests/route/test_table.sh
