# Sheet

Text above.

<!-- results.py figures begin -->
old figures
<!-- results.py figures end -->

Text between.

<!-- results.py areas begin -->
old areas
<!-- results.py areas end -->

Text below.
