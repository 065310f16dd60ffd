# Test inputs

Test inputs that the project writes itself are kept here.
