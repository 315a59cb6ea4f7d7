parameters: [op: {
