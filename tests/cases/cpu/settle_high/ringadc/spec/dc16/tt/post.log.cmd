bash -e -o pipefail -c 'python3 benches/dc16_post.py'
