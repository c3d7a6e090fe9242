bash -e -o pipefail -c 'python3 benches/noise.py'
