cd /tmp/case && bash -e -o pipefail -c 'python3 benches/logic/logic_bench.py bench'
