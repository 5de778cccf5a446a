#include "cell/function.hpp"

#include <cctype>
#include <set>
#include <stdexcept>

namespace icorra {

struct Function::Node {
    char op;
    std::string name;
    std::shared_ptr<const Node> left, right;
};

namespace {

using NodePointer = std::shared_ptr<const Function::Node>;

NodePointer make(char op, NodePointer left, NodePointer right = nullptr, std::string name = "") {
    auto node = std::make_shared<Function::Node>();
    node->op = op;
    node->left = std::move(left);
    node->right = std::move(right);
    node->name = std::move(name);
    return node;
}

class Parser {
public:
    explicit Parser(const std::string& text) : text_(text) {}

    NodePointer whole() {
        NodePointer node = disjunction();
        space();
        if (at_ != text_.size())
            fail("unexpected '" + std::string(1, text_[at_]) + "'");
        return node;
    }

private:
    [[noreturn]] void fail(const std::string& why) const {
        throw std::runtime_error("function \"" + text_ + "\": " + why + " at character " + std::to_string(at_ + 1));
    }

    void space() {
        while (at_ < text_.size() && std::isspace(static_cast<unsigned char>(text_[at_])))
            ++at_;
    }

    bool starts_operand() {
        space();
        if (at_ >= text_.size())
            return false;
        char c = text_[at_];
        return std::isalnum(static_cast<unsigned char>(c)) || c == '_' || c == '(' || c == '!';
    }

    NodePointer disjunction() {
        NodePointer node = conjunction();
        for (;;) {
            space();
            if (at_ < text_.size() && (text_[at_] == '|' || text_[at_] == '+')) {
                ++at_;
                node = make('|', node, conjunction());
            } else {
                return node;
            }
        }
    }

    NodePointer conjunction() {
        NodePointer node = exclusive();
        for (;;) {
            space();
            if (at_ < text_.size() && (text_[at_] == '&' || text_[at_] == '*')) {
                ++at_;
                node = make('&', node, exclusive());
            } else if (starts_operand()) {
                node = make('&', node, exclusive());
            } else {
                return node;
            }
        }
    }

    NodePointer exclusive() {
        NodePointer node = unary();
        for (;;) {
            space();
            if (at_ < text_.size() && text_[at_] == '^') {
                ++at_;
                node = make('^', node, unary());
            } else {
                return node;
            }
        }
    }

    NodePointer unary() {
        space();
        if (at_ < text_.size() && text_[at_] == '!') {
            ++at_;
            return make('!', unary());
        }
        NodePointer node = primary();
        for (;;) {
            space();
            if (at_ < text_.size() && text_[at_] == '\'') {
                ++at_;
                node = make('!', node);
            } else {
                return node;
            }
        }
    }

    NodePointer primary() {
        space();
        if (at_ >= text_.size())
            fail("missing operand");
        char c = text_[at_];
        if (c == '(') {
            ++at_;
            NodePointer node = disjunction();
            space();
            if (at_ >= text_.size() || text_[at_] != ')')
                fail("missing ')'");
            ++at_;
            return node;
        }
        if (c == '0' || c == '1') {
            ++at_;
            return make(c, nullptr);
        }
        if (!std::isalpha(static_cast<unsigned char>(c)) && c != '_')
            fail("unexpected '" + std::string(1, c) + "'");
        size_t start = at_;
        while (at_ < text_.size() && (std::isalnum(static_cast<unsigned char>(text_[at_])) || text_[at_] == '_'))
            ++at_;
        return make('v', nullptr, nullptr, text_.substr(start, at_ - start));
    }

    const std::string& text_;
    size_t at_ = 0;
};

bool value_of(const Function::Node& node, const Levels& levels, const std::string& text) {
    switch (node.op) {
    case '0':
        return false;
    case '1':
        return true;
    case '!':
        return !value_of(*node.left, levels, text);
    case '&':
        return value_of(*node.left, levels, text) && value_of(*node.right, levels, text);
    case '|':
        return value_of(*node.left, levels, text) || value_of(*node.right, levels, text);
    case '^':
        return value_of(*node.left, levels, text) != value_of(*node.right, levels, text);
    default: {
        auto found = levels.find(node.name);
        if (found == levels.end())
            throw std::runtime_error("function \"" + text + "\": no level for " + node.name);
        return found->second;
    }
    }
}

void names_of(const Function::Node& node, std::set<std::string>& names) {
    if (node.op == 'v')
        names.insert(node.name);
    if (node.left)
        names_of(*node.left, names);
    if (node.right)
        names_of(*node.right, names);
}

}

Function Function::parse(const std::string& text) {
    Function function;
    function.text_ = text;
    function.root_ = Parser(text).whole();
    return function;
}

bool Function::evaluate(const Levels& levels) const {
    return value_of(*root_, levels, text_);
}

std::vector<std::string> Function::variables() const {
    std::set<std::string> names;
    names_of(*root_, names);
    return {names.begin(), names.end()};
}

}
