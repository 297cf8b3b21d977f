# ----------------------------------------------------------------------------
# tables.mk    gm/ID and FO4 sizing tables
# ----------------------------------------------------------------------------

PYTHON      ?= python3
TABLES_DIR  := build/tables

.PHONY: tables
tables: $(TABLES_DIR)/tables.png

$(TABLES_DIR)/tables.png: scripts/tables.py
	@test -n "$(PDK_ROOT)" || { echo "PDK_ROOT is not set" >&2; exit 1; }
	$(PYTHON) scripts/tables.py --out $(TABLES_DIR) --jobs 2
