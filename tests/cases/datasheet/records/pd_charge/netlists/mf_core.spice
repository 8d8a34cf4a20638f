* extracted
