## Results

<!-- results.py figures begin -->
<!-- results.py figures end -->

More text.
