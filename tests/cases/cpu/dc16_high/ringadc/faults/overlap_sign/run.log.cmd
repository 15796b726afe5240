signoff run signoff/ringadc.toml --only spec
