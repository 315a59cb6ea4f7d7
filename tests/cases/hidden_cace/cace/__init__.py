raise ModuleNotFoundError("CACE is hidden by tests/cases/hidden_cace", name="cace")
