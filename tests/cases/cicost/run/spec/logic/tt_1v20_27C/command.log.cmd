bash -e -o pipefail -c 'python3 benches/logic/run.py'
