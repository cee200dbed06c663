# Analysis as code
