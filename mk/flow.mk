.PHONY: reset flow

reset:
	python3 benches/reset.py

flow:
	sh flow/run.sh
