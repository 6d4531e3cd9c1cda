cd /tmp/case && bash -e -o pipefail -c 'python3 benches/lane.py corrector'
