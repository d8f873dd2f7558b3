# Sizing tables
.PHONY: tables
tables:
	python3 sizing/sizing.py
