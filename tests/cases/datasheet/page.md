# Page
<!-- parameters -->
old table
<!-- end of parameters -->
after
