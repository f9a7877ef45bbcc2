* extracted ea
