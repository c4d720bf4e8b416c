# a test input for tests/test_layering.py: a module with an import up into the model
from novwind.model import stack  # noqa: F401
