# Model targets outside CI

.PHONY: tuning

# Run the line bench at tt, ss and ff and draw the delay against code into doc/tuning-curves.png
tuning: setup
	$(PY) model/tuning.py
